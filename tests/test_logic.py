import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


def patched_sequencer(tmp_path, patch):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    with open(patch) as text:
        subprocess.run(["patch", "-p1", "-d", str(tmp_path)], stdin=text, check=True, capture_output=True)
    return tmp_path / "rtl" / "sequencer.sv"


def build(tmp_path, sources, top):
    image = tmp_path / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True)
    return result, image


def run_bench(tmp_path, sequencer):
    compiled, image = build(tmp_path, [sequencer, ROOT / "model" / "event_generator.sv",
                                       ROOT / "benches" / "logic_bench.sv"], "logic_bench")
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, text[-2000:]
    return int(found[0])


def test_bench_passes_on_sequencer(tmp_path):
    text = run_bench(tmp_path, ROOT / "rtl" / "sequencer.sv")
    assert figure(text, "failures") == 0
    assert figure(text, "checks") > 60000
    assert "logic failure" not in text
    assert text.count("33 frames, 7 high and 7 low events") == 2


def test_bench_catches_swapped_groups(tmp_path):
    text = run_bench(tmp_path, patched_sequencer(tmp_path, CASES / "sequencer_groups_swapped.patch"))
    assert figure(text, "failures") > 0
    assert "g2_ref 1 in interval 3 of the read slot, 0 expected" in text
    assert "g3_out 1 in interval 4 of the read slot, 0 expected" in text
    assert "evt_high went unknown" in text


def test_bench_catches_unknown_output(tmp_path):
    text = run_bench(tmp_path, patched_sequencer(tmp_path, CASES / "sequencer_sel_unknown.patch"))
    assert figure(text, "failures") > 0
    assert "sel x as rst_n fell, 1 expected" in text


def test_bench_catches_strobe_before_a_store(tmp_path):
    text = run_bench(tmp_path, patched_sequencer(tmp_path, FAULTS / "sequencer_strobe_unprimed.patch"))
    assert figure(text, "failures") > 0
    assert "strobe 1 in interval 0 of the decide slot, 0 expected" in text


def test_bench_catches_reset_closing_with_store(tmp_path):
    text = run_bench(tmp_path, patched_sequencer(tmp_path, CASES / "sequencer_reset_at_once.patch"))
    assert figure(text, "failures") > 0
    # the power-up reset catches it too, as the unknown switches settle, so look for a later one
    for message in ("reset rose while store_a had been 0 for 0.000 ns, store_a at 0 for 10 ns needed",
                    "reset rose while comp had been 0 for 0.000 ns, comp at 0 for 10 ns needed"):
        lines = [line for line in text.splitlines() if message in line]
        assert any(not line.startswith("logic failure at 0.500 us") for line in lines), message


def test_bench_catches_store_to_the_wrong_bank(tmp_path):
    text = run_bench(tmp_path, patched_sequencer(tmp_path, CASES / "sequencer_store_bank_swapped.patch"))
    assert figure(text, "failures") > 0
    assert "store_a 0 in interval 5 of the integrate slot, 1 expected" in text
    assert "store_b 1 in interval 0 of the read slot, 0 expected" in text
    assert "store_b fell first after the release, store_a expected" in text


def test_bench_catches_lines_swapped_at_reset(tmp_path):
    # rst_n falls at 100.7 us inside a previous-frame window of bank b
    text = run_bench(tmp_path, patched_sequencer(tmp_path, CASES / "sequencer_lines_swap_at_reset.patch"))
    assert figure(text, "failures") > 0
    assert "logic failure at 100.700 us, taps 30/60 ns: en_b rose while en_a had been 0 for 0.000 ns" in text


def test_bench_does_not_build_without_a_port(tmp_path):
    sequencer = tmp_path / "sequencer.sv"
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    assert "    output logic       comp,\n" in text
    sequencer.write_text(text.replace("    output logic       comp,\n", ""))
    compiled, _ = build(tmp_path, [sequencer, ROOT / "model" / "event_generator.sv",
                                   ROOT / "benches" / "logic_bench.sv"], "logic_bench")
    assert compiled.returncode != 0


@pytest.fixture(scope="module")
def model_text(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    compiled, image = build(folder, [ROOT / "model" / "event_generator.sv", CASES / "model_check.sv"], "model_check")
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


# trip points of the case at +41/-42, +82/-84 and +205/-210 mV, with unequal comparator offsets
@pytest.mark.parametrize("label, d_mv, decided", [
    ("ten", "41.5", "10"), ("ten", "40.5", "00"), ("ten", "-42.5", "01"), ("ten", "-41.5", "00"),
    ("five", "82.5", "10"), ("five", "81.5", "00"), ("five", "-84.5", "01"), ("five", "-83.5", "00"),
    ("two", "205.5", "10"), ("two", "204.5", "00"), ("two", "-210.5", "01"), ("two", "-209.5", "00"),
    ("open", "300.0", "00"), ("illegal", "300.0", "xx"),
])
def test_model_decisions(model_text, label, d_mv, decided):
    lines = [line for line in model_text.splitlines() if line.startswith(f"{label} {d_mv} mV: ")]
    assert len(lines) == 4
    assert lines[1].endswith(f"decided {decided}")
    assert lines[2].endswith(f"registered {decided}")
    assert lines[3].endswith("next period 00")


def test_model_decides_after_its_delay(model_text):
    assert "ten 41.5 mV: before the decision xx" in model_text
    assert "ten 40.5 mV: before the decision 10" in model_text


def test_model_reset_clears(model_text):
    assert "before reset: decided 10, registered 10" in model_text
    assert "in reset: decided 00, registered 00" in model_text


def test_model_noise(model_text):
    # one sigma either side of the rest level trips 15.9% of 4000 draws (635, binomial sigma 23);
    # twice the noise gives 1234 and half of it 91
    assert figure(model_text, "draws") == 4000
    for name in ("high_0", "low_0", "high_2", "low_2"):
        assert 560 <= figure(model_text, name) <= 710
    assert figure(model_text, "high_0") == figure(model_text, "high_1")
    assert figure(model_text, "low_0") == figure(model_text, "low_1")
    assert figure(model_text, "high_0") != figure(model_text, "high_2")
