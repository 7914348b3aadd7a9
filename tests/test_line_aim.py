import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import line  # noqa: E402

CELLS = dict(gd=1.0e-3, cd=115e-15, c_fixed=317e-15, g_fixed=1.9e-3)


def test_without_a_measurement_the_solve_aims_at_the_target():
    assert line.measured_frequency(["line.py", "--swo"]) is None
    assert line.aim_frequency(None, None) == line.F_OSC


def test_a_line_read_low_is_solved_for_a_higher_frequency():
    assert line.measured_frequency(["line.py", "--measured", "7.92"]) == pytest.approx(7.92e9)
    # predicted 7.95, read 7.90: aim 0.63 % high; the other way round, 0.63 % low
    assert line.aim_frequency(7.95e9, 7.90e9) == pytest.approx(8.0506e9, rel=1e-4)
    assert line.aim_frequency(7.90e9, 7.95e9) == pytest.approx(7.9497e9, rel=1e-4)


def test_the_resonance_of_a_solved_length_is_its_aim():
    constants = line.line_constants()
    for aim in (7.9e9, 8.2e9):
        length = line.solve_length(constants, aim=aim, **CELLS)
        assert line.resonance(constants, length, **CELLS) == pytest.approx(aim, rel=1e-6)
    # a longer line resonates lower
    short = line.solve_length(constants, aim=8.2e9, **CELLS)
    assert line.resonance(constants, 1.05 * short, **CELLS) < 8.2e9


def test_the_present_length_comes_from_the_first_section():
    constants = line.line_constants()
    text = "* swo\nLp1 p0r p1 82.09p\nLn1 n0r n1 82.09p\n"
    assert line.swo_length(text, constants) == pytest.approx(82.09e-12 * 32 / constants["l"], rel=1e-9)
    assert line.swo_length(text, constants) == pytest.approx(5.08e-3, rel=2e-3)
    with pytest.raises(ValueError):
        line.swo_length("* swo\nLp1 p0r p1\n", constants)


@pytest.mark.parametrize("argv", [["line.py", "--measured"], ["line.py", "--measured", "eight"],
                                  ["line.py", "--measured", "7920"], ["line.py", "--measured", "4"]])
def test_a_missing_or_garbled_measurement_stops_the_solve(argv):
    with pytest.raises(SystemExit):
        line.measured_frequency(argv)
