import pytest

from analysis import order2_codes

LOG = """\
code = 2048
code_time_us = 188.123
code_error_lsb = 0.0000
modulator_power_mw = 0.44120
timestep_retries = 0
"""


def test_table_known_answer():
    values = order2_codes.read_run(LOG)
    assert values["code"] == 2048
    low = order2_codes.read_run(LOG.replace("code = 2048", "code = 406").replace(
        "code_error_lsb = 0.0000", "code_error_lsb = 3.6000"))
    text = order2_codes.table([("typical", 0.1, low), ("typical", 0.5, values)], "abc1234")
    rows = [line.split() for line in text.splitlines() if line.startswith("typical")]
    assert rows[0][:6] == ["typical", "0.10", "409.6", "406", "3.60", "miss"]
    assert rows[1][:6] == ["typical", "0.50", "2048.0", "2048", "0.00", "met"]
    assert "abc1234" in text


def test_missing_or_garbled_runs_fail():
    with pytest.raises(order2_codes.TableError):
        order2_codes.read_run(LOG.replace("code = 2048\n", ""))
    with pytest.raises(order2_codes.TableError):
        order2_codes.read_run(LOG.replace("0.44120", "soon"))
    with pytest.raises(order2_codes.TableError):
        order2_codes.read_run(LOG + "code = 2049\n")
    with pytest.raises(order2_codes.TableError):
        order2_codes.table([], "abc1234")
    # an error that does not follow from the code, as from 10-bit LSB
    wrong = order2_codes.read_run(LOG.replace("code_error_lsb = 0.0000", "code_error_lsb = 0.5000"))
    with pytest.raises(order2_codes.TableError):
        order2_codes.table([("typical", 0.5, wrong)], "abc1234")
