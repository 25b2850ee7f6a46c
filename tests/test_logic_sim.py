# ----------------------------------------------------------------------------
# test_logic_sim.py  Figure reading of the logic bench logs
# ----------------------------------------------------------------------------
import pytest

from tiq.logic_sim import LogicSimError, read_figures

FAILING = """\
WARNING: rtl/tiq_cal.sv:47: value is unhandled for priority or unique case statement
         Time: 5000  Scope: tiq_cal_model_tb.dut.search
fail: code 0: trim 63, expected 0 (trim 63 cal 0 cal_done 1 cal_err 1 at 4116000)
code 0: trim 63, cal_done at clock 148, cal_err 1
failures = 2
unknown_outputs = 1
model/tiq_cal_model_tb.sv:265: $finish called at 37736000 (1ps)
"""


def test_known_log():
    assert read_figures(FAILING) == {"failures": 2, "unknown_outputs": 1}


def test_zero_counts():
    assert read_figures("failures = 0\nunknown_outputs = 0\n") == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("drop", ["failures = 2\n", "unknown_outputs = 1\n"])
def test_missing_line(drop):
    with pytest.raises(LogicSimError):
        read_figures(FAILING.replace(drop, ""))


@pytest.mark.parametrize("line", ["failures = 2", "unknown_outputs = 1"])
def test_doubled_line(line):
    with pytest.raises(LogicSimError):
        read_figures(FAILING + line + "\n")


@pytest.mark.parametrize("garbled", ["failures = ", "failures = x", "failures = -1", "failures = 2.5",
                                     "failures: 2", "failures = 2 checks"])
def test_garbled_line(garbled):
    with pytest.raises(LogicSimError):
        read_figures(FAILING.replace("failures = 2", garbled))


def test_empty_log():
    with pytest.raises(LogicSimError):
        read_figures("")
