import pytest

from hoimux import junction
from hoimux.waveform import WaveformError

print("junction tests: worst VCE and forward bias per level")

LINES = [
    "junction switch xdut.xcore.xq1 1.01 1.05 0.12",
    "junction switch xdut.xclkbuf.xq3p 1.71 1.90 0.15",
    "junction highz xdut.xclkbuf.xqcf 0.87 1.03 0.31",
    "junction diode xdut.xbias.xqrd 0.90 0.91 0.0",
    "some other line = 3",
]


def test_worst_of_each_level_in_both_orders():
    for lines in (LINES, LINES[::-1]):
        worst = junction.extremes(junction.parse(lines))
        assert worst["vce_conducting"] == (1.71, "xdut.xclkbuf.xq3p")
        assert worst["vce_off"] == (1.90, "xdut.xclkbuf.xq3p")
        assert worst["vce_highz"] == (1.03, "xdut.xclkbuf.xqcf")
        assert worst["vbc_forward"] == (0.31, "xdut.xclkbuf.xqcf")


def test_diodes_set_no_vce_limit():
    worst = junction.extremes(junction.parse(LINES + ["junction diode xdut.xbias.xqrr 2.5 2.5 0.0"]))
    assert worst["vce_off"][0] == 1.90


@pytest.mark.parametrize("line", [
    "junction switch xdut.xq1 1.0 nan? 0.1",
    "junction switch xdut.xq1 1.0 nan 0.1",
    "junction other xdut.xq1 1.0 1.0 0.1",
    "junction switch xdut.xq1 1.0 1.0",
])
def test_unreadable_line_fails(line):
    with pytest.raises(WaveformError):
        junction.parse([line])


def test_missing_lines_fail():
    with pytest.raises(WaveformError):
        junction.parse(["enob_937m = 7.9"])
