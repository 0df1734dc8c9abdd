import pathlib
import subprocess
import sys
from functools import partial

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import tclrun  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


tcl = partial(tclrun.tcl, ['benches/whole_circuit.tcl', 'benches/judge.tcl'])
value = partial(tclrun.value, ['benches/whole_circuit.tcl', 'benches/judge.tcl'])
fails = partial(tclrun.fails, ['benches/whole_circuit.tcl', 'benches/judge.tcl'])


# frame verdicts, with the measured difference and the aim in volts
@pytest.mark.parametrize("aim, difference, high, low, verdict", [
    (0.066, 0.064, 1, 0, "right"),
    (-0.066, -0.064, 0, 1, "right"),
    (0.066, 0.064, 0, 1, "wrong"),
    (0.066, 0.064, 1, 1, "wrong"),
    (0.066, 0.064, 0, 0, "wrong"),
    (-0.066, -0.064, 1, 0, "wrong"),
    (0.014, 0.014, 0, 0, "right"),
    (-0.014, -0.014, 0, 1, "wrong"),
    (0.014, 0.014, 1, 0, "wrong"),
    (0.066, -0.064, 1, 0, "stimulus"),
    (0.066, 0.032, 1, 0, "stimulus"),
    (0.014, 0.028, 0, 0, "stimulus"),
])
def test_frame_verdict(aim, difference, high, low, verdict):
    assert value(f"judge::frame {aim} {difference} {high} {low}") == verdict


def test_worst_in_both_orders():
    assert float(value("judge::worst {3.1e-4 2.2e-4}")) == pytest.approx(3.1e-4)
    assert float(value("judge::worst {2.2e-4 3.1e-4}")) == pytest.approx(3.1e-4)


@pytest.mark.parametrize("values", ["{}", "{2.2e-4 abc}"])
def test_worst_fails_on_bad_input(values):
    assert fails(f"judge::worst {values}")


def test_input_noise_known_answer():
    # 300 uV sampled and 4 mV at the comparators through a gain of ten give 500 uV
    assert float(value("judge::input_noise 3e-4 4e-3 10.0")) == pytest.approx(5e-4, rel=1e-9)
    assert fails("judge::input_noise 3e-4 4e-3 0.0")


def test_figure_from_log():
    log = "Reference value : 1e-6\\nsample_ten = 0.000349775\\nsample_two = 0.0003\\n"
    assert float(value(f'judge::figure "{log}" sample_ten')) == pytest.approx(3.49775e-4)
    assert float(value(f'judge::figure "{log}" sample_two')) == pytest.approx(3e-4)


@pytest.mark.parametrize("log", ["sample_five = 0.1\\n", "sample_ten = \\n", "sample_ten = 3.4e-4x\\n", ""])
def test_figure_fails_on_missing_or_garbled(log):
    assert fails(f'judge::figure "{log}" sample_ten')


def test_frame_records():
    log = "frame 2 2.10 2.04 1.9 1.2 0.0\\nframe 3 2.00 2.06 1.8 0.0 1.2\\n"
    assert value(f'dict get [whole::records "{log}" frame 5] 3') == "2.00 2.06 1.8 0.0 1.2"


@pytest.mark.parametrize("log", ["frame 2 2.10 2.04 1.9 1.2\\n", "frame 2 2.10 $&pre_2 1.9 1.2 0.0\\n"])
def test_frame_records_fail_on_garbled(log):
    assert fails(f'whole::records {{{log}}} frame 5')


def test_input_noise_with_decision():
    # 300 uV sampled, 4 mV at the comparators and 3 mV of decision noise through a gain of ten
    expected = (3e-4 ** 2 + 4e-4 ** 2 + 3e-4 ** 2) ** 0.5
    assert float(value("judge::input_noise 3e-4 4e-3 10.0 3e-3")) == pytest.approx(expected, rel=1e-9)


def test_normal_cdf_known_values():
    assert float(value("judge::normal_cdf 1.0")) == pytest.approx(0.841345, abs=1e-6)
    assert float(value("judge::normal_cdf -1.96")) == pytest.approx(0.024998, abs=1e-6)


def scurve_counts(offsets, sigma, centre, count):
    cdf = [float(value(f"judge::normal_cdf {(offset - centre) / sigma}")) for offset in offsets]
    return [round(count * p) for p in cdf]


def test_scurve_known_sigma():
    offsets = [-3e-4, -2e-4, -1e-4, 0.0, 1e-4, 2e-4, 3e-4]
    flagged = scurve_counts(offsets, 1.5e-4, 2e-5, 100000)
    counts = [100000] * len(offsets)
    sigma, centre = value(f"judge::scurve {{{' '.join(map(str, offsets))}}} {{{' '.join(map(str, flagged))}}} "
                          f"{{{' '.join(map(str, counts))}}}").split()
    assert float(sigma) == pytest.approx(1.5e-4, rel=0.02)
    assert float(centre) == pytest.approx(2e-5, abs=3e-6)


def test_scurve_order_of_levels_does_not_matter():
    offsets = [-3e-4, -1e-4, 0.0, 1e-4, 3e-4]
    flagged = [0, 7, 16, 24, 30]
    forward = value(f"judge::scurve {{{' '.join(map(str, offsets))}}} {{{' '.join(map(str, flagged))}}} {{30 30 30 30 30}}")
    backward = value(f"judge::scurve {{{' '.join(map(str, offsets[::-1]))}}} {{{' '.join(map(str, flagged[::-1]))}}} "
                     "{30 30 30 30 30}")
    assert forward == backward


@pytest.mark.parametrize("offsets, flagged, counts", [
    ("{-1e-4 0 1e-4}", "{30 15 0}", "{30 30 30}"),
    ("{-1e-4 0 1e-4}", "{0 30 30}", "{30 30 30}"),
    ("{-1e-4 0 1e-4}", "{0 15}", "{30 30 30}"),
    ("{-1e-4 0 abc}", "{0 15 30}", "{30 30 30}"),
    ("{-1e-4 0 1e-4}", "{0 31 30}", "{30 30 30}"),
])
def test_scurve_fails_on_bad_input(offsets, flagged, counts):
    assert fails(f"judge::scurve {offsets} {flagged} {counts}")


# pixel-switch drive of the transfer run: one window, its complement, and overlapping windows
def test_control_pair_known_answer():
    text = value("set ::env(SIGNOFF_VDD) 3.3; whole::control_pair store {{1e-6 2e-6}} 5e-6")
    high, low = [line.split("pwl(")[1].rstrip(")").split() for line in text.splitlines()[:2]]
    assert [float(v) for v in high] == pytest.approx([0, 0, 1e-6, 0, 1.002e-6, 3.3, 2e-6, 3.3, 2.002e-6, 0])
    assert [float(v) for v in low] == pytest.approx([0, 3.3, 1e-6, 3.3, 1.002e-6, 0, 2e-6, 0, 2.002e-6, 3.3])


def test_control_pair_fails_on_overlap():
    assert fails("set ::env(SIGNOFF_VDD) 3.3; whole::control_pair store {{1e-6 2e-6} {1.5e-6 3e-6}} 5e-6")


# photodiode reset of the transfer run: pulses within rst_n up to the synchronised release, then a hold
# from each read slot's middle to the reset slot's; a release before the late tap's fall at 6.08 us
# ends the pulses a period earlier
def test_reset_windows_known_answer():
    late = [[float(v) for v in window.split()] for window in
            value("join [whole::reset_windows 3 7.3e-6] ,").split(",")]
    assert [w[0] for w in late] == pytest.approx([1.08e-6, 3.08e-6, 5.08e-6, 7.08e-6, 9.08e-6, 14.04e-6, 22.04e-6])
    assert [w[1] - w[0] for w in late] == pytest.approx([0.96e-6] * 5 + [4e-6] * 2)
    early = [[float(v) for v in window.split()] for window in
             value("join [whole::reset_windows 3 6.0e-6] ,").split(",")]
    assert [w[0] for w in early] == pytest.approx([1.08e-6, 3.08e-6, 5.08e-6, 7.08e-6, 14.04e-6, 22.04e-6])


def test_reset_windows_fail_on_garbled_release():
    assert fails("whole::reset_windows 3 soon")


# CPU of reaped children: a child that spins for about 0.3 s of CPU
def test_child_cpu_counts_a_busy_child():
    seconds = float(value("set before [whole::child_cpu]; "
                          "exec sh -c {i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done}; "
                          "expr {[whole::child_cpu] - $before}"))
    assert 0.05 < seconds < 10


# a fake circuit that reads frame k of cur and pre: its store pulses before the read on bank a for odd k
# (bank b for even k, or on neither or both where asked), its own line holds cur[k], the other pre[k]
def fake_lines(cur, pre, banks=None):
    banks = banks or ["a" if k % 2 else "b" for k in range(len(cur))]
    waves = {"col_a": "0 0", "col_b": "0 0", "store_a": "0 0", "store_b": "0 0"}
    for k, bank in enumerate(banks):
        read = 5e-6 + 8e-6 * k
        start, end = read - 1e-6, read + 6.9e-6
        own, other = {"a": ("col_a", "col_b"), "b": ("col_b", "col_a")}.get(bank, ("col_a", "col_b"))
        waves[own] += f" {start:.9e} {cur[k]} {end:.9e} {cur[k]}"
        waves[other] += f" {start:.9e} {pre[k]} {end:.9e} {pre[k]}"
        for name in {"a": ["store_a"], "b": ["store_b"], "both": ["store_a", "store_b"]}.get(bank, []):
            waves[name] += f" {read - 0.92e-6:.9e} 0 {read - 0.918e-6:.9e} 3.3 {read + 0.04e-6:.9e} 3.3 {read + 0.042e-6:.9e} 0"
    return "".join(f"v{name} {name} ground pwl({wave})\n" for name, wave in waves.items())


def lines_run(tmp_path, body, control):
    deck = f"""line test
.subckt dut ground
{body}.ends dut
xdut 0 dut
vlevel level 0 dc 100
rlevel level 0 1k
.control
{control}
.endc
.end
"""
    (tmp_path / "lines.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "lines.sp"], cwd=tmp_path, capture_output=True, text=True)
    return result.stdout + result.stderr


def read_frames(tmp_path, cur, pre, banks):
    measures = value("set ::env(SIGNOFF_VDD) 3.3; join [list [whole::column_measures 1 xdut.] "
                     "[whole::column_measures 2 xdut.]] {}")
    control = f"tran 10n 30u\n{measures}\n" 'echo "read $&cur_1 $&pre_1 $&cur_2 $&pre_2"'
    return lines_run(tmp_path, fake_lines(cur, pre, banks), control)


def test_column_measures_follow_the_bank(tmp_path):
    # frame 1 on bank a, frame 2 on bank b: each frame's current level from its own bank's line
    text = read_frames(tmp_path, [0, 1.5, 1.7], [0, 1.2, 1.3], ["none", "a", "b"])
    assert "Error" not in text, text
    values = [line.split()[1:] for line in text.splitlines() if line.startswith("read ")][0]
    assert [float(v) for v in values] == pytest.approx([1.5, 1.2, 1.7, 1.3])


@pytest.mark.parametrize("banks", [["none", "none", "b"], ["none", "both", "b"]])
def test_column_measures_fail_without_one_bank(tmp_path, banks):
    assert "Error: no bank or no line level read for frame 1" in read_frames(tmp_path, [0, 1.5, 1.7], [0, 1.2, 1.3], banks)


# photocurrent steering of the events legs, run in ngspice on column levels given frame by frame
def steer_run(tmp_path, cur, pre, aims, first):
    frames = len(cur)
    text = value(f"set ::env(SIGNOFF_VDD) 3.3; "
                 f"whole::steer 100 {{{' '.join(map(str, aims))}}} {{1.0 1.5 2.0}} {{500 300 0}} {first} {frames}")
    control = f"stop when time ge 1u\ntran 10n {5e-6 + 8e-6 * frames:.9e}\n{text}"
    output = lines_run(tmp_path, fake_lines(cur, pre), control)
    assert "Error" not in output, output
    return [(int(line.split()[1]), float(line.split()[2])) for line in output.splitlines()
            if line.startswith("photo ")]


def parabola(level):
    # the calibration of the steering tests, 500, 300 and 0 nA at 1.0, 1.5 and 2.0 V
    return (500 * (level - 1.5) * (level - 2.0) / 0.5 + 300 * (level - 1.0) * (level - 2.0) / -0.25
            + 0 * (level - 1.0) * (level - 1.5) / 0.5)


def test_steer_known_answer(tmp_path):
    # frame by frame: the current level, and the previous one = the current level of the frame before
    # plus the carry, which is -4 mV after a difference of 4 mV and -4.3 mV after one of 38 mV
    cur = [1.45, 1.45, 1.45, 1.45, 1.484, 1.545, 1.6]
    pre = [0.0, 1.446, 1.446, 1.446, 1.446, 1.4797, 1.5]
    steps = dict(steer_run(tmp_path, cur, pre, [0.034, 0.061, 0.019, 0.061], 3))
    assert sorted(steps) == [2, 3, 4, 5]
    # after frame 2 the target is 1.45 - 0.004 + 0.034 V, where the parabola reads 309.92 nA against
    # 324.5 nA at 1.45 V, which 100 nA gave
    assert steps[2] == pytest.approx(85.42, abs=1e-3)
    # after frames 3 and 4 the differences before them are equal, so the carry has no slope yet
    second = steps[2] + parabola(1.45 - 0.004 + 0.061) - parabola(1.45)
    assert steps[3] == pytest.approx(second, abs=1e-3)
    third = second + parabola(1.484 - 0.004 + 0.019) - parabola(1.484)
    assert steps[4] == pytest.approx(third, abs=1e-3)
    # after frame 5 the carry fell 0.3 mV for 34 mV more difference, and the next frame's difference
    # is 27.3 mV more than the last one
    slope = -0.0003 / 0.034
    fourth = third + parabola(1.545 - 0.0043 + slope * (0.0653 - 0.038) + 0.061) - parabola(1.545)
    assert steps[5] == pytest.approx(fourth, abs=1e-3)
    assert abs(fourth - (third + parabola(1.545 - 0.0043 + 0.061) - parabola(1.545))) > 0.1


@pytest.mark.parametrize("arguments", [
    "100 {0.061 0.019} {1.0 1.5 2.0} {500 300} 3 5",
    "100 {0.061 0.019} {1.0 1.5} {500 300} 3 5",
    "100 {0.061 0.019} {1.0 1.5 1.4} {500 300 0} 3 5",
    "100 {0.061} {1.0 1.5 2.0} {500 300 0} 3 5",
    "100 {0.061 abc} {1.0 1.5 2.0} {500 300 0} 3 5",
    "100 {0.061 0.019 0.061} {1.0 1.5 2.0} {500 300 0} 2 5",
])
def test_steer_fails_on_bad_input(arguments):
    assert fails(f"whole::steer {arguments}")


# still-scene events: records of col_cur, col_pre, shifted, evt_high and evt_low
def test_still_counts_events_and_largest_difference():
    log = ("frame 3 2.191 2.030 3.29 1.2 0.0\\nframe 4 2.191 2.031 3.29 0.0 1.2\\n"
           "frame 5 2.100 2.104 1.88 0.0 0.0\\n")
    count, largest = value(f'judge::still [whole::records "{log}" frame 5] {{3 4 5}} 0.6').split()
    assert int(count) == 2
    assert float(largest) == pytest.approx(0.161)


def test_still_picks_the_largest_difference_in_both_orders():
    first = "frame 3 2.100 2.104 1.88 0.0 0.0\\nframe 4 2.100 2.110 1.88 0.0 0.0\\n"
    second = "frame 3 2.100 2.110 1.88 0.0 0.0\\nframe 4 2.100 2.104 1.88 0.0 0.0\\n"
    for log in (first, second):
        count, largest = value(f'judge::still [whole::records "{log}" frame 5] {{3 4}} 0.6').split()
        assert int(count) == 0
        assert float(largest) == pytest.approx(-0.010)


@pytest.mark.parametrize("frames", ["{3 4}", "{}"])
def test_still_fails_on_a_missing_frame(frames):
    log = "frame 3 2.100 2.104 1.88 0.0 0.0\\n"
    assert fails(f'judge::still [whole::records "{log}" frame 5] {frames} 0.6')


# steady light: each level from the reset slot after one read to the reset slot after the next
def test_photocurrent_known_answer():
    points = [float(v) for v in value("whole::photocurrent {1e-9 2e-9 3e-9}").split()]
    assert points == pytest.approx([0, 1e-9, 17e-6, 1e-9, 17.02e-6, 2e-9, 25e-6, 2e-9, 25.02e-6, 3e-9])


def test_photocurrent_fails_without_levels():
    assert fails("whole::photocurrent {}")
