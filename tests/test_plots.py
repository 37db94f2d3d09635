import numpy as np
import pytest

from analysis import plots


def write_table(folder, rows, header="code,level"):
    lines = [header] + [",".join(str(value) for value in row) for row in rows]
    (folder / "transitions10.csv").write_text("\n".join(lines) + "\n")


def test_read_transitions_places_each_level(tmp_path):
    rows = [(code, code / 1024) for code in range(2, 1024)]
    write_table(tmp_path, rows)
    bottom, levels = plots.read_transitions(tmp_path, "transitions10", 10)
    assert bottom == 1
    assert np.isnan(levels[:2]).all()
    assert levels[2] == pytest.approx(2 / 1024)
    assert levels[1023] == pytest.approx(1023 / 1024)


def test_read_transitions_refuses_a_gap(tmp_path):
    rows = [(code, code / 1024) for code in range(2, 1024) if code != 500]
    write_table(tmp_path, rows)
    with pytest.raises(ValueError):
        plots.read_transitions(tmp_path, "transitions10", 10)


def test_read_transitions_refuses_a_short_table(tmp_path):
    write_table(tmp_path, [(code, code / 1024) for code in range(2, 1000)])
    with pytest.raises(ValueError):
        plots.read_transitions(tmp_path, "transitions10", 10)


def test_read_transitions_refuses_wrong_columns(tmp_path):
    write_table(tmp_path, [(code, code / 1024, 0.0) for code in range(2, 1024)],
                header="code,level,time")
    with pytest.raises(ValueError):
        plots.read_transitions(tmp_path, "transitions10", 10)


def test_read_transitions_needs_the_file(tmp_path):
    with pytest.raises(OSError):
        plots.read_transitions(tmp_path, "transitions10", 10)
