import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import trip  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_unequal_trip_points():
    high, low = trip.trip_points(trip.read_staircase(CASES / "staircase_unequal.txt"))
    assert high == pytest.approx(22.5, abs=1e-9)
    assert low == pytest.approx(-42.5, abs=1e-9)


def test_reversed_staircase_and_swapped_magnitudes():
    high, low = trip.trip_points(trip.read_staircase(CASES / "staircase_reversed.txt"))
    assert high == pytest.approx(42.5, abs=1e-9)
    assert low == pytest.approx(-22.5, abs=1e-9)


@pytest.mark.parametrize("name", ["staircase_garbled.txt", "staircase_both.txt", "staircase_no_low.txt"])
def test_bad_staircase_fails(name):
    with pytest.raises(trip.StaircaseError):
        trip.trip_points(trip.read_staircase(CASES / name))


def test_command_line_prints_figures():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "trip.py"), str(CASES / "staircase_unequal.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "trip_high_mv = 22.500" in result.stdout
    assert "trip_low_mv = -42.500" in result.stdout


def test_command_line_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "trip.py"), str(tmp_path / "absent.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "trip_high_mv" not in result.stdout


def test_repeated_steps_that_agree():
    high, low = trip.trip_points(trip.read_staircase(CASES / "staircase_repeated.txt"))
    assert high == pytest.approx(12.5, abs=1e-9)
    assert low == pytest.approx(-37.5, abs=1e-9)


# staircases that must stop the reader
REJECTED = [
    ("staircase_inverted.txt", "Evt_high is set on the steps below"),
    ("staircase_nan.txt", "not finite"),
    ("staircase_infinite.txt", "not finite"),
    ("staircase_high_not_monotonic.txt", "Evt_high is not monotonic"),
    ("staircase_low_not_monotonic.txt", "Evt_low is not monotonic"),
    ("staircase_duplicate.txt", "other events on line 5"),
    ("staircase_empty.txt", "fewer than two steps"),
]


@pytest.mark.parametrize("name, message", REJECTED)
def test_inconsistent_staircase_fails(name, message):
    with pytest.raises(trip.StaircaseError, match=message):
        trip.trip_points(trip.read_staircase(CASES / name))


@pytest.mark.parametrize("name, message", REJECTED)
def test_command_line_fails_on_inconsistent_staircase(name, message):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "trip.py"), str(CASES / name)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_inverted_low_side_fails():
    steps = trip.read_staircase(CASES / "staircase_inverted.txt")
    with pytest.raises(trip.StaircaseError, match="Evt_low is set on the steps above"):
        trip.edge(steps, 2, False)
