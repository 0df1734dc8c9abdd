import math
import pathlib
import sys
from functools import partial
import subprocess

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import tclrun  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SOURCES = ["whole_circuit.tcl", "judge.tcl", "noise_estimate.tcl", "model_measure.tcl"]


tcl = partial(tclrun.tcl, [f"benches/{name}" for name in SOURCES])
value = partial(tclrun.value, [f"benches/{name}" for name in SOURCES])
fails = partial(tclrun.fails, [f"benches/{name}" for name in SOURCES])


def levels_log(values):
    return "\\n".join(f"level {k} {shifted} {shifted - 0.96:.3f}" for k, shifted in enumerate(values)) + "\\n"


# shifted levels: rest at ten, then -30 mV and +30 mV at ten, five and two
LEVELS = [2.050, 1.753, 2.347, 1.906, 2.198, 1.995, 2.113]


def test_slope_known_answer():
    assert float(value("model::slope 1.753 2.347")) == pytest.approx(9.9, rel=1e-9)
    assert float(value("model::slope 1.995 2.113")) == pytest.approx(1.96667, rel=1e-5)
    assert float(value("model::slope 0.9 1.1 0.02")) == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("arguments", ["2.347 1.753", "1.9 1.9", "1.753 abc", "1.753 2.347 0", "1.753 2.347 -0.06"])
def test_slope_fails_on_falling_or_bad_input(arguments):
    assert fails(f"model::slope {arguments}")


def test_gains_take_each_setting_in_its_order():
    script = f'dict for {{name gain}} [model::gains [model::levels "{levels_log(LEVELS)}"]] {{ puts "$name $gain" }}'
    result = tcl(script)
    assert result.returncode == 0, result.stderr
    gains = {line.split()[0]: float(line.split()[1]) for line in result.stdout.splitlines()}
    assert gains.keys() == {"ten", "five", "two"}
    assert gains["ten"] == pytest.approx(9.9, rel=1e-9)
    assert gains["five"] == pytest.approx(4.86667, rel=1e-5)
    assert gains["two"] == pytest.approx(1.96667, rel=1e-5)


def test_levels_keep_the_rest_level():
    assert float(value(f'dict get [model::levels "{levels_log(LEVELS)}"] 0')) == pytest.approx(2.050)


@pytest.mark.parametrize("log", [
    levels_log(LEVELS[:6]),
    levels_log(LEVELS + [2.0]),
    levels_log(LEVELS).replace("level 4 2.198", "level 4 -1"),
    levels_log(LEVELS).replace("level 4 2.198", "level 4 $&shifted_at"),
    levels_log(LEVELS).replace("level 4 2.198 1.238", "level 4 2.198"),
    levels_log(LEVELS).replace("level 6 ", "level 7 "),
    "",
])
def test_levels_fail_on_missing_or_garbled(log):
    assert log != levels_log(LEVELS)
    assert fails(f'model::levels "{log}"')


def test_trip_error_takes_the_worse_side_in_both_orders():
    assert float(value("model::trip_error 40.5 -40.2 40.0 -40.0")) == pytest.approx(0.5, abs=1e-9)
    assert float(value("model::trip_error 40.2 -40.5 40.0 -40.0")) == pytest.approx(0.5, abs=1e-9)
    assert float(value("model::trip_error 40.0 -41.0 40.3 -40.0")) == pytest.approx(1.0, abs=1e-9)
    assert float(value("model::trip_error 39.0 -40.1 40.0 -40.0")) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("arguments", [
    "40.5 -40.2 40.0", "40.5 -40.2 40.0 abc", "-40.5 40.2 40.0 -40.0", "40.5 -40.2 -40.0 40.0", "40.5 40.2 40.0 -40.0",
])
def test_trip_error_fails_on_bad_input(arguments):
    assert fails(f"model::trip_error {arguments}")


def test_decision_estimate_known_answer():
    # 4 nV/rtHz over an integration of 0.16 ns: a noise bandwidth of 3.125 GHz gives 223.6 uV
    assert float(value("noise::decision_estimate 4e-9 0.16e-9")) == pytest.approx(2.23607e-4, rel=1e-5)


@pytest.mark.parametrize("arguments", ["0 0.16e-9", "4e-9 0", "4e-9 -1e-9", "abc 0.16e-9"])
def test_decision_estimate_fails_on_bad_input(arguments):
    assert fails(f"noise::decision_estimate {arguments}")


# the model's trip search in Icarus against the model's own equations, D_H = (vth_h - rest + offset)/G
def model_trips(tmp_path, **parameters):
    image = tmp_path / "model_trip.vvp"
    defines = [f"-Pmodel_trip.{key}={value}" for key, value in parameters.items()]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *defines, str(BENCHES / "model_trip.sv"),
                               str(ROOT / "model" / "event_generator.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0 and compiled.stderr == "", compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    return figures


def test_model_trip_search_known_answer(tmp_path):
    figures = model_trips(tmp_path)
    assert int(figures["model_errors"]) == 0
    assert float(figures["model_high_mv"]) == pytest.approx(40.0, abs=0.01)
    assert float(figures["model_low_mv"]) == pytest.approx(-40.0, abs=0.01)


def test_model_trip_search_with_offsets_and_gain(tmp_path):
    figures = model_trips(tmp_path, GAIN_TEN=9.5, REST_V=2.05, VTH_HIGH_V=2.46, VTH_LOW_V=1.65,
                          OFFSET_HIGH_V=0.005, OFFSET_LOW_V=-0.003)
    assert int(figures["model_errors"]) == 0
    assert float(figures["model_high_mv"]) == pytest.approx(415.0 / 9.5, abs=0.01)
    assert float(figures["model_low_mv"]) == pytest.approx(-397.0 / 9.5, abs=0.01)


def test_model_trip_search_fails_outside_its_window(tmp_path):
    figures = model_trips(tmp_path, GAIN_TEN=5.0)
    assert int(figures["model_errors"]) > 0
    assert "model_high_mv" not in figures


def test_thresholds_either_side_of_the_rest_level():
    high, low = map(float, value("model::thresholds 2.0505").split())
    assert high == pytest.approx(2.4505, abs=1e-12)
    assert low == pytest.approx(1.6505, abs=1e-12)


@pytest.mark.parametrize("arguments", ["abc", "0.3", "-2.05", "", "2.05 2.06"])
def test_thresholds_fail_on_bad_rest_level(arguments):
    assert fails(f"model::thresholds {arguments}")


# phi1 sample: every feedback plate on x with its share of C_in (2, 2 and 6 half units of 20) against
# the inverter input scaled by C_total/C_in
def test_sample_source_holds_every_plate():
    line = value("noise::sample_source 1.658")
    tokens = line.split()
    assert tokens[:4] == ["esample", "reference", "0", "poly(4)"]
    nodes = tokens[4:12]
    assert nodes == ["xcore.xamplifier.xloop.x", "0", "xcore.xamplifier.xloop.plate1", "0",
                     "xcore.xamplifier.xloop.plate2", "0", "xcore.xamplifier.xloop.plate3", "0"]
    assert [float(token) for token in tokens[12:]] == pytest.approx([0.0, 1.658, -0.1, -0.1, -0.3])


@pytest.mark.parametrize("arguments", ["abc", "0.9", "", "-1.6"])
def test_sample_source_fails_on_bad_ratio(arguments):
    assert fails(f"noise::sample_source {arguments}")


# decision noise: the density between snapshots, the outcomes of an S-curve log and the error of sigma
def test_density_at_known_answer():
    times = "{1e-9 1.5e-9 2e-9}"
    densities = "{2e-12 4e-12 3e-12}"
    assert float(value(f"noise::density_at {times} {densities} 1.25e-9")) == pytest.approx(3e-12, rel=1e-9)
    assert float(value(f"noise::density_at {times} {densities} 1.75e-9")) == pytest.approx(3.5e-12, rel=1e-9)
    assert float(value(f"noise::density_at {times} {densities} 2e-9")) == pytest.approx(3e-12, rel=1e-9)
    assert float(value(f"noise::density_at {times} {densities} 0.9e-9")) == 0.0
    assert float(value(f"noise::density_at {times} {densities} 2.1e-9")) == 0.0


@pytest.mark.parametrize("arguments", [
    "{1e-9 1.5e-9} {2e-12 4e-12 3e-12} 1.2e-9", "{1e-9} {2e-12} 1e-9", "{1e-9 0.5e-9} {2e-12 4e-12} 0.7e-9",
])
def test_density_at_fails_on_bad_snapshots(arguments):
    assert fails(f"noise::density_at {arguments}")


def scurve_log(values):
    return "\\n".join(f"decision {k} {v}" for k, v in enumerate(values)) + "\\n"


# two offsets taken in turn, three repeats: outcomes 0 1 0 1 1 1 at 1.32 V logic
SCURVE = [0.0, 1.32, 6e-6, 1.319, 1.32, 1.32]


def test_scurve_read_known_answer():
    result = tcl(f'lassign [noise::scurve_read "{scurve_log(SCURVE)}" 2 3 1.32] flagged sequence; puts "$flagged|$sequence"')
    assert result.returncode == 0, result.stderr
    flagged, sequence = result.stdout.strip().split("|")
    assert flagged.split() == ["1", "3"]
    assert sequence.split() == ["0", "1", "0", "1", "1", "1"]


@pytest.mark.parametrize("log, count, repeats", [
    (scurve_log(SCURVE[:5]), 2, 3),
    (scurve_log(SCURVE + [0.0]), 2, 3),
    (scurve_log(SCURVE).replace("decision 3 1.319", "decision 3 -1"), 2, 3),
    (scurve_log(SCURVE).replace("decision 3 1.319", "decision 3 $&decided"), 2, 3),
    (scurve_log(SCURVE).replace("decision 3 1.319", "decision 3"), 2, 3),
    (scurve_log(SCURVE).replace("decision 5 ", "decision 7 "), 2, 3),
    ("", 2, 3),
    (scurve_log(SCURVE), 0, 3),
])
def test_scurve_read_fails_on_missing_or_garbled(log, count, repeats):
    assert fails(f'noise::scurve_read "{log}" {count} {repeats} 1.32')


def fisher_error(offsets, counts, sigma, centre):
    a = b = c = 0.0
    for offset, count in zip(offsets, counts):
        z = (offset - centre) / sigma
        p = 0.5 * math.erfc(-z / math.sqrt(2.0))
        w = count * math.exp(-z * z) / (2.0 * math.pi) / (p * (1.0 - p))
        a, b, c = a + w, b + w * z, c + w * z * z
    return sigma * math.sqrt(a / (a * c - b * b))


def test_scurve_error_known_answer():
    # levels at +-1.57 sigma, where a decision carries the most on sigma: 0.608 of 1/sigma^2 each
    error = float(value("noise::scurve_error {-157e-6 157e-6} {500 500} 100e-6 0"))
    assert error == pytest.approx(100e-6 / math.sqrt(0.6084 * 1000), rel=2e-3)
    offsets = [-2e-4, -1e-4, -5e-5, 5e-5, 1e-4, 2e-4]
    counts = [14] * 6
    error = float(value(f"noise::scurve_error {{{' '.join(map(str, offsets))}}} {{{' '.join(map(str, counts))}}} 1.2e-4 1e-5"))
    assert error == pytest.approx(fisher_error(offsets, counts, 1.2e-4, 1e-5), rel=2e-3)


@pytest.mark.parametrize("arguments", [
    "{-1e-4 1e-4} {10} 1e-4 0", "{-1e-4 1e-4} {10 10} 0 0", "{-1e-4 1e-4} {10 10} abc 0", "{1e-4 1e-4} {10 10} 1e-4 1e-4",
])
def test_scurve_error_fails_on_bad_input(arguments):
    assert fails(f"noise::scurve_error {arguments}")


# the bias run's figures: the window and the snapshots, times in ns in the log and in seconds after
def bias_log(snapshots=3, start=1.2, end=2.3, count=None):
    lines = ["trip_mv = 0.115", "integration_ns = 0.167", f"window_start_ns = {start}", f"window_end_ns = {end}",
             "threshold_v = 1.98459", f"snapshots = {snapshots if count is None else count}"]
    lines += [f"bias_{node} = {1.0 + k / 10}" for k, node in enumerate("gp gn tail dp dn xp xn clock".split())]
    lines += [f"snapshot {k} {start + 0.5 * k} 1.98 1.98 0.8 3.5 3.5 3.6 3.6 {3.0 + k / 10}" for k in range(snapshots)]
    return "\\n".join(lines) + "\\n"


def test_bias_read_known_answer():
    script = (f'set d [noise::bias_read "{bias_log()}" 200e-9]; '
              'puts "[dict get $d window_start] [dict get $d window_end] [dict get $d integration] [dict get $d bias_dp]"; '
              'foreach s [dict get $d snapshots] { puts $s }')
    result = tcl(script)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [float(x) for x in lines[0].split()] == pytest.approx([1.2e-9, 2.3e-9, 0.167e-9, 1.3])
    assert len(lines) == 4
    assert [float(x) for x in lines[2].split()] == pytest.approx([1.7e-9, 1.98, 1.98, 0.8, 3.5, 3.5, 3.6, 3.6, 3.1])


@pytest.mark.parametrize("log", [
    bias_log(count=4),
    bias_log().replace("snapshot 1 ", "snapshot 5 "),
    bias_log().replace(" 3.1\\n", " -99\\n"),
    bias_log().replace(" 3.1\\n", "\\n"),
    bias_log().replace("bias_xp = 1.5", "bias_xp = -99"),
    bias_log(start=-0.5),
    bias_log(end=100.0),
    bias_log().replace("window_end_ns = 2.3", "window_end_ns = 2.3x"),
    bias_log().replace("trip_mv = 0.115", "trip_mv = 7.969"),
    bias_log().replace("snapshots = 3\\n", ""),
])
def test_bias_read_fails_on_missing_or_garbled(log):
    assert fails(f'noise::bias_read "{log}" 200e-9')
