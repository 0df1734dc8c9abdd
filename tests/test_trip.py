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
