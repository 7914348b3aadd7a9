import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import line  # noqa: E402


def test_the_solve_aims_at_the_target_without_a_measurement():
    assert line.aim_frequency(["line.py", "--swo"]) == line.F_OSC


def test_a_line_read_low_is_solved_for_a_higher_frequency():
    # read 1 % low, so the solve aims 1 % high: 8 * 8 / 7.92
    assert line.aim_frequency(["line.py", "--measured", "7.92"]) == pytest.approx(8.0808e9, rel=1e-4)
    # read high, aimed low
    assert line.aim_frequency(["line.py", "--measured", "8.08"]) == pytest.approx(7.9208e9, rel=1e-4)


@pytest.mark.parametrize("argv", [["line.py", "--measured"], ["line.py", "--measured", "eight"],
                                  ["line.py", "--measured", "7920"], ["line.py", "--measured", "4"]])
def test_a_missing_or_garbled_measurement_stops_the_solve(argv):
    with pytest.raises(SystemExit):
        line.aim_frequency(argv)
