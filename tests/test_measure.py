import math
import pathlib
import shutil

import numpy as np
import pytest

from pocketbridgeamp import benches, measure
from pocketbridgeamp.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


def test_period_average_removes_ripple_and_keeps_offset():
    period = 5e-6
    time = np.linspace(0, 20 * period, 20001)
    value = 0.3 + 0.1 * np.sign(np.sin(2 * math.pi * time / period))
    averages = measure.period_averages(time, value, 2 * period, period, 10)
    assert averages == pytest.approx(np.full(10, 0.3), abs=1e-3)


def test_period_average_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 1, 11)
    averages = measure.period_averages(time, 2 * time, 0.25, 0.5, 1)
    assert averages[0] == pytest.approx(1.0)


def test_period_average_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.period_averages(time, time, 0.8, 0.5, 1)


def test_step_gain_sign_and_size():
    period = 5e-6
    time = np.linspace(0, 40 * period, 8001)
    output = np.where(time < 20 * period, 0.5, -0.5) + 0.05 * np.sign(np.sin(2 * math.pi * time / period))
    gain = measure.step_gain(time, output, period, (12 * period, 6), (32 * period, 6), 0.01)
    assert gain == pytest.approx(100, rel=1e-3)
    assert measure.step_gain(time, -output, period, (12 * period, 6), (32 * period, 6), 0.01) == pytest.approx(-100, rel=1e-3)


def test_thd_of_a_known_third_harmonic():
    phase = 2 * math.pi * np.arange(100) / 100
    one_percent = np.sin(phase) + 0.01 * np.sin(3 * phase)
    two_percent = np.sin(phase) + 0.02 * np.sin(3 * phase)
    assert measure.thd_db(one_percent, 1) == pytest.approx(-40, abs=0.01)
    assert measure.thd_db(two_percent, 1) == pytest.approx(-33.98, abs=0.01)


def test_thd_needs_room_for_the_harmonics():
    with pytest.raises(MeasureError):
        measure.thd_db(np.sin(np.arange(12)), 1)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 2000)
    loop = two_pole(frequency, 1e4, 100.0, 1e6)
    crossover, margin = measure.phase_margin(frequency, loop)
    # |T| = 1 where f^2 (1 + f^2/1e12) = 1e12, f = 786 kHz; PM = 180 - 90 - atan(0.786) = 51.8 deg
    assert crossover == pytest.approx(786.2e3, rel=0.01)
    assert margin == pytest.approx(51.83, abs=0.3)


def test_phase_margin_rejects_positive_feedback():
    frequency = np.logspace(0, 9, 200)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -two_pole(frequency, 1e4, 100.0, 1e6))


def test_phase_margin_of_a_band_pass_loop():
    frequency = np.logspace(-3, 9, 3000)
    s = 1j * frequency
    loop = two_pole(frequency, 1e4, 100.0, 1e6) * (s / 10.0) / (1 + s / 10.0)
    crossover, margin = measure.phase_margin(frequency, loop)
    assert crossover == pytest.approx(786.2e3, rel=0.01)
    assert margin == pytest.approx(51.83, abs=0.3)


def test_phase_margin_beyond_180_degrees_is_negative():
    frequency = np.logspace(0, 9, 2000)
    s = 1j * frequency
    loop = 1e4 / ((1 + s / 100.0) * (1 + s / 1e4) * (1 + s / 1e4))
    _, margin = measure.phase_margin(frequency, loop)
    assert margin < 0


def test_phase_margin_needs_a_crossover():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 1e4, 100.0, 1e6))


def test_settle_time_takes_the_last_excursion():
    starts = np.arange(6) * 1e-6
    averages = np.array([0.0, 0.5, 0.95, 1.2, 1.001, 1.0])
    assert measure.settle_time(starts, averages, 1.0, 0.01) == pytest.approx(4e-6)


def test_worst_in_both_orders():
    assert measure.worst([3.0, 7.0], "max") == 7.0
    assert measure.worst([7.0, 3.0], "max") == 7.0
    assert measure.worst([3.0, 7.0], "min") == 3.0
    assert measure.worst([7.0, 3.0], "min") == 3.0


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(str(tmp_path / "none.txt"), 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 1 1e-9 x\n")
    with pytest.raises(MeasureError):
        measure.read_columns(str(garbled), 2)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-9 1\n")
    with pytest.raises(MeasureError):
        measure.read_columns(str(short), 2)


def test_deck_parameters(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.param period=5u step=10m t_flip=60u\n.param vdd=1.8 half={vdd/2}\n")
    values = benches.deck_parameters(str(tmp_path))
    assert values["period"] == pytest.approx(5e-6)
    assert values["step"] == pytest.approx(0.01)
    assert "half" not in values
    with pytest.raises(MeasureError):
        benches.need(values, "t_end")


def write_gain_run(path, settle_fall):
    (path / "run.sp").write_text(".param period=5u step=10m t_flip=95u t_end=145u average=6\n")
    time = np.arange(0, 145e-6 + 1e-12, 10e-9)
    outp = 0.9 + np.where(time < 95e-6, 0.25, -0.25)
    outn = 0.9 - np.where(time < 95e-6, 0.25, -0.25)
    supply = np.full_like(time, 1.8)
    settle = np.where(time < settle_fall, 1.8, 0.0)
    rows = np.column_stack([time, outp, time, outn, time, settle, time, supply])
    np.savetxt(path / "out.txt", rows)


def test_gain_figures_from_a_written_run(tmp_path):
    write_gain_run(tmp_path, 37.5e-6)
    figures = benches.figures_gain(str(tmp_path))
    assert figures["gain"] == pytest.approx(100, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(37.5, abs=0.02)


def test_gain_fails_when_settle_is_high_in_a_window(tmp_path):
    # settle falling at 70 us covers the first window (65 us to 95 us)
    write_gain_run(tmp_path, 70e-6)
    with pytest.raises(MeasureError, match="settle is high"):
        benches.figures_gain(str(tmp_path))


def test_settle_clear_and_fall():
    time = np.linspace(0, 100e-6, 10001)
    settle = np.where(time < 40e-6, 1.0, 0.0)
    measure.settle_clear(time, settle, 45e-6, 100e-6, 0.5)
    with pytest.raises(MeasureError):
        measure.settle_clear(time, settle, 35e-6, 100e-6, 0.5)
    with pytest.raises(MeasureError):
        measure.settle_clear(time, settle, 45e-6, 120e-6, 0.5)
    assert measure.settle_fall(time, settle, 0.5) == pytest.approx(40e-6, abs=2e-8)
    # a pulse inside the window, shorter than a sample step of the check
    glitch = settle.copy()
    glitch[(time > 60e-6) & (time < 60.02e-6)] = 1.0
    with pytest.raises(MeasureError):
        measure.settle_clear(time, glitch, 45e-6, 100e-6, 0.5)
    with pytest.raises(MeasureError):
        measure.settle_fall(time, np.zeros_like(time), 0.5)
    with pytest.raises(MeasureError):
        measure.settle_fall(time, 1.0 - settle, 0.5)


def write_noise(path, first, second):
    path.write_text("frequency = 2e5\ninoise_spectrum = 5e-9\nonoise_spectrum = 5e-7\n"
                    f"onoise.m.xa.msky130_fd_pr__nfet_01v8 = {first}\n"
                    "onoise.m.xa.msky130_fd_pr__nfet_01v8.id = 1e-9\n"
                    f"onoise.r.xb.rbody = {second}\n")


def test_noise_shares_in_both_orders(tmp_path):
    parts = tmp_path / "noise_parts.txt"
    write_noise(parts, "3e-7", "4e-7")
    inoise, shares = benches.noise_shares(str(parts))
    assert inoise == pytest.approx(5e-9)
    assert [round(share, 3) for _, share, _ in shares] == [0.64, 0.36]
    assert shares[0][0] == pytest.approx(4e-9)
    write_noise(parts, "4e-7", "3e-7")
    _, shares = benches.noise_shares(str(parts))
    assert shares[0][2] == "m.xa.msky130_fd_pr__nfet_01v8"
    assert shares[0][1] == pytest.approx(0.64)


def test_noise_shares_refuse_bad_files(tmp_path):
    with pytest.raises(MeasureError):
        benches.noise_shares(str(tmp_path / "none.txt"))
    parts = tmp_path / "noise_parts.txt"
    write_noise(parts, "3e-7", "x")
    with pytest.raises(MeasureError):
        benches.noise_shares(str(parts))
    parts.write_text("frequency = 2e5\nonoise_spectrum = 5e-7\n")
    with pytest.raises(MeasureError):
        benches.noise_shares(str(parts))



def triangle(time, period, peak_to_peak):
    phase = (time / period) % 1.0
    return peak_to_peak * (2 * np.abs(2 * phase - 1) - 1) / 2


def test_tone_of_a_triangle_and_a_square():
    period = 5e-6
    time = np.linspace(0, 12 * period, 24001)
    assert measure.tone_pp(time, triangle(time, period, 0.1), 2 * period, period, 8) == pytest.approx(
        8 * 0.1 / math.pi ** 2, rel=1e-3)
    square = 0.02 * np.sign(np.sin(2 * math.pi * time / period))
    assert measure.tone_pp(time, square, 2 * period, period, 8) == pytest.approx(4 * 0.04 / math.pi, rel=2e-3)


def test_tone_ignores_offset_and_other_frequencies():
    period = 5e-6
    time = np.linspace(0, 12 * period, 24001)
    other = 0.3 + 0.05 * np.sin(2 * math.pi * 2 * time / period) + 0.05 * np.sin(2 * math.pi * time / (8 * period))
    assert measure.tone_pp(time, other, 2 * period, period, 8) < 1e-6


def test_tone_on_sparse_uneven_points():
    # the simulator's own points, uneven and sparse, still give the tone of a sine
    period = 5e-6
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, 12 * period], rng.uniform(0, 12 * period, 3000))))
    sine = 0.01 * np.sin(2 * math.pi * time / period + 0.4)
    assert measure.tone_pp(time, sine, 2 * period, period, 8) == pytest.approx(0.02, rel=5e-3)


def test_tone_outside_the_run_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        measure.tone_pp(time, time, 6e-6, 5e-6, 1)
    with pytest.raises(MeasureError):
        measure.tone_pp(time, time, 0, 5e-6, 0)


def write_offset_run(path, tone_pp, settle_fall=37.5e-6):
    (path / "run.sp").write_text(".param period=5u duty=0.502 t_end=115u average=8 gain_nominal=100\n")
    time = np.arange(0, 115e-6 + 1e-12, 10e-9)
    diff = 0.002 + triangle(time, 5e-6, tone_pp)
    supply = np.full_like(time, 1.8)
    settle = np.where(time < settle_fall, 1.8, 0.0)
    rows = np.column_stack([time, 0.9 + diff / 2, time, 0.9 - diff / 2, time, settle, time, supply])
    np.savetxt(path / "out.txt", rows)


def test_offset_figures_with_the_ripple_tone(tmp_path):
    write_offset_run(tmp_path, 0.05)
    figures = benches.figures_offset(str(tmp_path))
    assert figures["vos_uv"] == pytest.approx(20, rel=1e-3)
    assert figures["tone_mvpp"] == pytest.approx(8 * 50 / math.pi ** 2, rel=2e-3)
    assert figures["ripple_raw_mvpp"] == pytest.approx(50, rel=1e-3)
    assert figures["window_periods"] == pytest.approx(7.5, abs=0.01)


def test_offset_fails_when_the_window_opens_too_soon(tmp_path):
    # settle falls at 42.5 us, 6.5 periods before the window at 75 us
    write_offset_run(tmp_path, 0.05, settle_fall=42.5e-6)
    with pytest.raises(MeasureError, match="periods after settle falls"):
        benches.figures_offset(str(tmp_path))


def test_offset_fails_on_a_garbled_file(tmp_path):
    write_offset_run(tmp_path, 0.05)
    (tmp_path / "out.txt").write_text("0 0.9 0 0.9 0 1.8 0 x\n")
    with pytest.raises(MeasureError):
        benches.figures_offset(str(tmp_path))


def test_crossings_interpolate_rises_and_falls():
    time = np.linspace(0, 50, 5001)
    value = np.interp(time, [0, 10, 12, 30, 31, 40, 41, 45, 46, 50], [0, 0, 1, 1, 0, 0, 1, 1, 0, 0])
    rises, falls = measure.crossings(time, value, 0.5)
    assert rises == pytest.approx([11, 40.5])
    assert falls == pytest.approx([30.5, 45.5])
    rises, falls = measure.crossings(time, value, 0.25)
    assert rises == pytest.approx([10.5, 40.25])
    assert falls == pytest.approx([30.75, 45.75])
    rises, falls = measure.crossings(time, np.zeros_like(time), 0.5)
    assert len(rises) == 0 and len(falls) == 0
    with pytest.raises(MeasureError):
        measure.crossings(time, value[:-1], 0.5)


def square(time, period, peak_to_peak):
    return np.where((time / period) % 1.0 < 0.5, peak_to_peak / 2, -peak_to_peak / 2)


def settle_pulses(time, pulses):
    """settle in volts at 1.8 V, high over each (rise, fall) with 10 ns edges."""
    level = np.zeros_like(time)
    for rise, fall in pulses:
        level += np.interp(time, [rise - 5e-9, rise + 5e-9, fall - 5e-9, fall + 5e-9], [0, 1.8, 1.8, 0])
    return level


def write_run(path, params, end, diff, settle):
    (path / "run.sp").write_text(f".param {params}\n")
    time = np.arange(0, end + 1e-12, 10e-9)
    outp = 0.9 + diff(time) / 2
    outn = 0.9 - diff(time) / 2
    supply = np.full_like(time, 1.8)
    rows = np.column_stack([time, outp, time, outn, time, settle(time), time, supply])
    np.savetxt(path / "out.txt", rows)


RIPPLE_PARAMS = "period=5u duty=0.502 t_window=147.5u t_end=187.5u rrl_level=1"


def write_ripple_run(path, wave, params=RIPPLE_PARAMS, pulses=((-1e-6, 37.5e-6),)):
    write_run(path, params, 187.5e-6, lambda time: 0.002 + wave(time), lambda time: settle_pulses(time, pulses))


def test_ripple_tone_of_a_triangle_and_a_square(tmp_path):
    write_ripple_run(tmp_path, lambda time: triangle(time, 5e-6, 0.05))
    figures = benches.figures_ripple(str(tmp_path))
    assert figures["tone_mvpp"] == pytest.approx(8 * 50 / math.pi ** 2, rel=2e-3)
    assert figures["ripple_raw_mvpp"] == pytest.approx(50, rel=1e-3)
    assert figures["window_periods"] == pytest.approx(22, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(37.5, abs=1e-6)

    write_ripple_run(tmp_path, lambda time: square(time, 5e-6, 0.04))
    figures = benches.figures_ripple(str(tmp_path))
    assert figures["tone_mvpp"] == pytest.approx(4 * 40 / math.pi, rel=2e-3)
    assert figures["ripple_raw_mvpp"] == pytest.approx(40, rel=1e-3)


def test_ripple_at_other_frequencies_gives_no_tone(tmp_path):
    for period in (10e-6, 2.5e-6):
        write_ripple_run(tmp_path, lambda time: triangle(time, period, 0.05))
        figures = benches.figures_ripple(str(tmp_path))
        assert figures["tone_mvpp"] < 0.01
        assert figures["ripple_raw_mvpp"] == pytest.approx(50, rel=1e-3)


def test_ripple_window_must_be_whole_periods(tmp_path):
    write_ripple_run(tmp_path, lambda time: triangle(time, 5e-6, 0.05),
                     params="period=5u t_window=148u t_end=187.5u")
    with pytest.raises(MeasureError, match="whole number"):
        benches.figures_ripple(str(tmp_path))


def test_ripple_window_opens_seven_periods_after_settle(tmp_path):
    wave = lambda time: triangle(time, 5e-6, 0.05)
    write_ripple_run(tmp_path, wave, params="period=5u t_window=72.5u t_end=112.5u")
    assert benches.figures_ripple(str(tmp_path))["window_periods"] == pytest.approx(7, abs=1e-6)
    write_ripple_run(tmp_path, wave, params="period=5u t_window=67.5u t_end=107.5u")
    with pytest.raises(MeasureError, match="periods after settle falls"):
        benches.figures_ripple(str(tmp_path))


def test_ripple_fails_when_settle_is_high_in_the_window(tmp_path):
    write_ripple_run(tmp_path, lambda time: triangle(time, 5e-6, 0.05), pulses=((-1e-6, 37.5e-6), (160e-6, 161e-6)))
    with pytest.raises(MeasureError, match="settle is high"):
        benches.figures_ripple(str(tmp_path))


def test_ripple_fails_on_a_missing_or_garbled_run(tmp_path):
    (tmp_path / "run.sp").write_text(f".param {RIPPLE_PARAMS}\n")
    with pytest.raises(MeasureError, match="no such file"):
        benches.figures_ripple(str(tmp_path))
    shutil.copy(CASES / "ripple_truncated.txt", tmp_path / "out.txt")
    with pytest.raises(MeasureError, match="expected 8 fields"):
        benches.figures_ripple(str(tmp_path))
    write_ripple_run(tmp_path, lambda time: triangle(time, 5e-6, 0.05), params="period=5u t_end=187.5u")
    with pytest.raises(MeasureError, match="t_window"):
        benches.figures_ripple(str(tmp_path))


RESTART_PARAMS = "period=5u bridge=8m t_mid=80.3u t_low=175.3u t_end=270u open_periods=8 count=4"
RESTARTS = ((-1e-6, 37.5e-6), (92.5e-6, 112.5e-6), (187.5e-6, 207.5e-6))


def write_restart_run(path, mid_pp, low_pp, pulses=RESTARTS, params=RESTART_PARAMS):
    def diff(time):
        return 0.002 + np.where(time < 175.3e-6, triangle(time, 5e-6, mid_pp), triangle(time, 5e-6, low_pp))

    write_run(path, params, 270e-6, diff, lambda time: settle_pulses(time, pulses))


def test_restart_tones_and_the_larger_in_both_orders(tmp_path):
    for mid, low in ((0.02, 0.06), (0.06, 0.02)):
        write_restart_run(tmp_path, mid, low)
        figures = benches.figures_restart(str(tmp_path))
        assert figures["tone_mid_mvpp"] == pytest.approx(8e3 * mid / math.pi ** 2, rel=2e-3)
        assert figures["tone_low_mvpp"] == pytest.approx(8e3 * low / math.pi ** 2, rel=2e-3)
        assert figures["tone_max_mvpp"] == pytest.approx(8 * 60 / math.pi ** 2, rel=2e-3)
        assert figures["restart_mid_us"] == pytest.approx(112.5, abs=1e-6)
        assert figures["restart_low_us"] == pytest.approx(207.5, abs=1e-6)


def test_restart_fails_when_settle_is_high_in_a_window(tmp_path):
    # the mid window runs from 152.5 us to 172.5 us
    write_restart_run(tmp_path, 0.02, 0.06, pulses=RESTARTS + ((160e-6, 161e-6),))
    with pytest.raises(MeasureError, match="settle is high"):
        benches.figures_restart(str(tmp_path))


def test_restart_fails_without_a_restart_after_each_change(tmp_path):
    for pulses in (RESTARTS[:2], (RESTARTS[0], RESTARTS[2]), (RESTARTS[0], (102.5e-6, 122.5e-6), RESTARTS[2])):
        write_restart_run(tmp_path, 0.02, 0.06, pulses=pulses)
        with pytest.raises(MeasureError, match="does not rise within 4 periods"):
            benches.figures_restart(str(tmp_path))


def test_restart_window_must_end_inside_the_run(tmp_path):
    write_restart_run(tmp_path, 0.02, 0.06, params=RESTART_PARAMS.replace("open_periods=8", "open_periods=9"))
    with pytest.raises(MeasureError, match="after the run"):
        benches.figures_restart(str(tmp_path))


def write_rrl_run(path, difference):
    time = np.arange(0, 150e-6 + 1e-12, 10e-9)
    ripple = 0.004 * np.sin(2 * math.pi * time / 5e-6)
    rows = np.column_stack([time, 1.0 + difference / 2 + ripple, time, np.full_like(time, 1.0 - difference / 2)])
    np.savetxt(path / "rrl.txt", rows)


@pytest.mark.parametrize("difference", [0.12, -0.12])
def test_rrl_correction_is_the_period_average_of_vrp_minus_vrn(tmp_path, difference):
    write_rrl_run(tmp_path, difference)
    assert benches.rrl_correction(str(tmp_path), 120e-6, 5e-6, 6) == pytest.approx(120, rel=1e-6)


def test_rrl_correction_without_its_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="rrl.txt"):
        benches.rrl_correction(str(tmp_path), 120e-6, 5e-6, 6)
