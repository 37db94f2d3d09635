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


# Second-order plots

def write_record(folder, name, codes, fractions, times, header="code,fraction,time_s"):
    lines = [header] + [f"{code},{fraction:.9f},{time:.9g}"
                        for code, fraction, time in zip(codes, fractions, times)]
    (folder / f"{name}.csv").write_text("\n".join(lines) + "\n")


def ramp12(folder, per_code=5):
    fractions = np.linspace(0.1, 0.9, int(0.8 * 4096 * per_code))
    codes = np.floor(fractions * 4096).astype(int)
    write_record(folder, "ramp12", codes, fractions, np.arange(codes.size) / 5543.0)


def test_inner_ramp_plot_writes_a_small_png(tmp_path):
    ramp12(tmp_path)
    output = tmp_path / "inl12.png"
    plots.inner_ramp_plot(tmp_path, output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < output.stat().st_size < 300_000


def test_inner_ramp_plot_needs_its_record(tmp_path):
    with pytest.raises(OSError):
        plots.inner_ramp_plot(tmp_path, tmp_path / "inl12.png")
    (tmp_path / "ramp12.csv").write_text("code,fraction\n410,0.1\n411,0.1002\n")
    with pytest.raises(ValueError):
        plots.inner_ramp_plot(tmp_path, tmp_path / "inl12.png")


def test_inner_ramp_plot_refuses_a_thin_ramp(tmp_path):
    ramp12(tmp_path, per_code=2)
    with pytest.raises(ValueError):
        plots.inner_ramp_plot(tmp_path, tmp_path / "inl12.png")


def test_spectrum_plot_of_twelve_bits(tmp_path):
    times = np.arange(1024) / 5543.0
    codes = np.round(2048 + 1450 * np.sin(2 * np.pi * 200.0 * times)).astype(int)
    write_record(tmp_path, "sine12", codes, codes / 4096, times)
    output = tmp_path / "spectrum12.png"
    plots.spectrum_plot(tmp_path, output, "sine12", 12)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < output.stat().st_size < 300_000
    with pytest.raises(OSError):
        plots.spectrum_plot(tmp_path, output, "sine10", 10)
