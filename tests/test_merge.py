import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"


def merged_lines():
    lines = (CASES / "fingers_magic_format.spice").read_text().splitlines()
    merged, fingers, devices = merge_fingers.merge(lines)
    return merged, fingers, devices


def test_fingers_of_one_device_merge_with_flipped_junctions():
    merged, fingers, devices = merged_lines()
    assert (fingers, devices) == (5, 3)
    pair = [line for line in merged if line.startswith("XM") and " inp " in line]
    assert len(pair) == 1
    fields = dict(item.split("=") for item in pair[0].split()[6:])
    assert pair[0].split()[1:4] == ["bot", "inp", "src"]
    assert float(fields["w"]) == pytest.approx(24e-6)
    assert fields["ng"] == "2"
    assert float(fields["ad"]) == pytest.approx(4.56e-12)
    assert float(fields["as"]) == pytest.approx(8.16e-12)
    assert float(fields["ps"]) == pytest.approx(49.36e-6)


def test_finger_without_areas_leaves_them_to_the_kit():
    merged, _, _ = merged_lines()
    capacitor = [line for line in merged if line.startswith("XM") and " bias " in line]
    assert len(capacitor) == 1
    assert "ng=2" in capacitor[0]
    assert " as=" not in capacitor[0] and " ad=" not in capacitor[0]


def test_shorted_dummy_dropped_and_the_rest_kept():
    merged, _, _ = merged_lines()
    assert not any(line.startswith("XM") and " vss vss vss " in line for line in merged)
    assert "X4 bot out cap_cmim l=4u w=4u" in merged
    assert "Cw0 bot src 1.5e-15" in merged
    assert merged[0].endswith("fingers merged")
    assert merged[1].startswith(".subckt pair")
    assert merged[-1] == ".ends pair"


def test_command_line_fails_without_devices(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty a b\n.ends empty\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(empty),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
