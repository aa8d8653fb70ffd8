"""Figures of the transient and loop-gain benches, from what each deck wrote into its run folder.

Run by the sign-off tool after each deck (SIGNOFF_DIR names the run folder), or by hand:
    python3 -m pocketbridgeamp.benches gain --dir build/run
"""

import argparse
import math
import os
import re
import sys

import numpy as np

from pocketbridgeamp import measure, spice
from pocketbridgeamp.measure import MeasureError

def spice_number(text):
    try:
        return spice.number(text)
    except ValueError as error:
        raise MeasureError(str(error)) from None


def deck_parameters(run_dir):
    """The numeric .param values of the deck that ran (expressions in braces are left out)."""
    decks = [name for name in os.listdir(run_dir) if name.endswith(".sp")] if os.path.isdir(run_dir) else []
    if len(decks) != 1:
        raise MeasureError(f"{run_dir}: expected one deck, found {len(decks)}")
    values = {}
    with open(os.path.join(run_dir, decks[0])) as handle:
        for line in handle:
            if not line.lower().startswith(".param"):
                continue
            for name, text in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line[6:]):
                try:
                    values[name.lower()] = spice_number(text)
                except MeasureError:
                    pass
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"the deck sets no .param {', '.join(missing)}")
    return [values[name] for name in names]


def differential(run_dir):
    """Time, outp - outn, outp, outn and settle as a share of the supply, from out.txt."""
    time, (outp, outn, settle, supply) = measure.read_columns(os.path.join(run_dir, "out.txt"), 4)
    return time, outp - outn, outp, outn, settle / np.maximum(supply, 1e-3)


def check_settle(time, settle, start, stop):
    """Fail when settle is high inside the span; the time settle fell, in us."""
    measure.settle_clear(time, settle, start, stop, 0.5)
    return 1e6 * measure.settle_fall(time, settle, 0.5)


# The ripple-reduction loop stays frozen for two periods after settle falls and then needs a few
# more to null the tone, so a ripple window must not open sooner than this after the fall.
RIPPLE_OPENING_PERIODS = 7


def ripple_opening(settle_us, start, period):
    """Periods from settle's fall to the window's start; fails when the ripple loop had too few."""
    periods = (start - 1e-6 * settle_us) / period
    if periods < RIPPLE_OPENING_PERIODS - 1e-6:
        raise MeasureError(f"the window opens {periods:.2f} periods after settle falls, "
                           f"before the {RIPPLE_OPENING_PERIODS} the ripple loop needs")
    return periods


def swing(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(value[inside].max() - value[inside].min())


def figures_gain(run_dir):
    values = deck_parameters(run_dir)
    period, step, flip, end, average = need(values, "period", "step", "t_flip", "t_end", "average")
    time, diff, _, _, settle = differential(run_dir)
    count = int(average)
    settle_us = check_settle(time, settle, flip - count * period, end)
    gain = measure.step_gain(time, diff, period, (flip - count * period, count), (end - count * period, count), step)
    return {"gain": gain, "settle_us": settle_us}


def figures_offset(run_dir):
    values = deck_parameters(run_dir)
    period, end, average, nominal = need(values, "period", "t_end", "average", "gain_nominal")
    time, diff, _, _, settle = differential(run_dir)
    count = int(average)
    settle_us = check_settle(time, settle, end - count * period, end)
    start = end - count * period
    window_periods = ripple_opening(settle_us, start, period)
    output = measure.period_averages(time, diff, start, period, count).mean()

    # mismatch ripple: the chopper-frequency tone, and the raw swing with the edge glitches
    return {"vos_uv": 1e6 * output / nominal, "vout_mv": 1e3 * output, "settle_us": settle_us,
            "tone_mvpp": 1e3 * measure.tone_pp(time, diff, start, period, count),
            "ripple_raw_mvpp": 1e3 * swing(time, diff, start, end),
            "window_periods": window_periods}


def figures_ripple(run_dir):
    values = deck_parameters(run_dir)
    period, start, end = need(values, "period", "t_window", "t_end")
    time, diff, _, _, settle = differential(run_dir)
    count = round((end - start) / period)
    if count < 1 or abs((end - start) / period - count) > 1e-6:
        raise MeasureError(f"the window from {1e6 * start:.6g} us to {1e6 * end:.6g} us "
                           "is not a whole number of clock periods")
    settle_us = check_settle(time, settle, start, end)
    window_periods = ripple_opening(settle_us, start, period)
    return {"tone_mvpp": 1e3 * measure.tone_pp(time, diff, start, period, count),
            "ripple_raw_mvpp": 1e3 * swing(time, diff, start, end),
            "window_periods": window_periods, "settle_us": settle_us}


def figures_thd(run_dir):
    values = deck_parameters(run_dir)
    period, tone, window = need(values, "period", "tone", "t_window")
    time, diff, _, _, settle = differential(run_dir)
    per_cycle = round(1 / (tone * period))
    if abs(per_cycle * period * tone - 1) > 1e-6:
        raise MeasureError("the tone period is not a whole number of clock periods")
    settle_us = check_settle(time, settle, window, window + per_cycle * period)
    averages = measure.period_averages(time, diff, window, period, per_cycle)
    return {"thd_db": measure.thd_db(averages, 1), "vout_ppd": float(averages.max() - averages.min()),
            "settle_us": settle_us}


def figures_stability(run_dir):
    frequency, columns = measure.read_columns(os.path.join(run_dir, "loops.txt"), 6)
    low = columns[0] + 1j * columns[1]
    high = columns[2] + 1j * columns[3]
    common = columns[4] + 1j * columns[5]
    crossover_low, margin_low = measure.phase_margin(frequency, low)
    crossover_cm, margin_cm = measure.phase_margin(frequency, common)
    return {
        "pm_lo_deg": margin_low,
        "fc_lo_khz": crossover_low / 1e3,
        "pm_cm_deg": margin_cm,
        "fc_cm_khz": crossover_cm / 1e3,
        "t_hi_6k": measure.value_at(frequency, high, 6e3),
    }


def figures_top(run_dir):
    values = deck_parameters(run_dir)
    period, step, flip, end, average, full_scale, ramp = need(
        values, "period", "step", "t_flip", "t_end", "average", "full_scale", "t_ramp")
    time, diff, outp, outn, settle = differential(run_dir)
    count = int(average)
    settle_us = check_settle(time, settle, flip - count * period, end)
    gain = measure.step_gain(time, diff, period, (flip - count * period, count), (end - count * period, count), step)

    # start-up on clock-period averages, from the start of the ramp to the step
    periods = int(round(flip / period))
    starts = period * np.arange(periods)
    band = 0.01 * full_scale
    settled = []
    for side in (outp, outn):
        averages = measure.period_averages(time, side, 0.0, period, periods)
        final = averages[-count:].mean()
        settled.append(measure.settle_time(starts, averages, final, band))

    # ripple of the settled output, chopper glitches included
    window = (time >= flip - count * period) & (time <= flip)
    ripple = diff[window].max() - diff[window].min()

    power_time, (power,) = measure.read_columns(os.path.join(run_dir, "power.txt"), 1)
    watts = measure.period_averages(power_time, power, flip - count * period, period, count).mean()

    # The ripple loop nulls a 200 kHz tone from any source, charge trapped at the reset release too,
    # so that charge shows up as a correction held by the integrator rather than as output ripple.
    correction = rrl_correction(run_dir, flip - count * period, period, count)
    return {"gain": gain, "startup_us": 1e6 * measure.worst(settled, "max"), "power_uw": 1e6 * watts,
            "ripple_mvpp": 1e3 * ripple, "settle_us": settle_us, "rrl_correction_mv": correction}


def rrl_correction(run_dir, start, period, count):
    """|vrp - vrn| of the ripple loop's integrator, averaged over whole periods, in mV."""
    time, (positive, negative) = measure.read_columns(os.path.join(run_dir, "rrl.txt"), 2)
    return 1e3 * abs(measure.period_averages(time, positive - negative, start, period, count).mean())


# The control logic raises settle a few clock edges after a range pin changes, and a rise
# later than this is taken as a missed change.
RESTART_PERIODS = 4


def figures_restart(run_dir):
    values = deck_parameters(run_dir)
    period, mid, low, opening, count = need(values, "period", "t_mid", "t_low", "open_periods", "count")
    time, diff, _, _, settle = differential(run_dir)
    rises, falls = measure.crossings(time, settle, 0.5)
    count = int(count)

    tones = {}
    restarts = {}
    for name, change in (("mid", mid), ("low", low)):
        rise = rises[rises > change]
        if len(rise) == 0 or rise[0] > change + RESTART_PERIODS * period:
            raise MeasureError(f"settle does not rise within {RESTART_PERIODS} periods "
                               f"of the change to the {name} range at {1e6 * change:.6g} us")
        fall = falls[falls > rise[0]]
        if len(fall) == 0:
            raise MeasureError(f"settle rises at {1e6 * rise[0]:.6g} us and never falls")

        # window after the restart
        start = fall[0] + opening * period
        stop = start + count * period
        if stop > time[-1] * (1 + 1e-9):
            raise MeasureError(f"the {name} window ends at {1e6 * stop:.6g} us, "
                               f"after the run ({1e6 * time[-1]:.6g} us)")
        measure.settle_clear(time, settle, start, stop, 0.5)
        tones[name] = 1e3 * measure.tone_pp(time, diff, start, period, count)
        restarts[name] = 1e6 * fall[0]

    return {"tone_mid_mvpp": tones["mid"], "tone_low_mvpp": tones["low"],
            "tone_max_mvpp": measure.worst(list(tones.values()), "max"),
            "restart_mid_us": restarts["mid"], "restart_low_us": restarts["low"]}


NOISE_PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")


def noise_shares(path):
    """Each device's share of the output noise, from ngspice's 'print all' of the noise1 plot."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file; did the noise run write it?")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasureError(f"{path}: not a number in '{line.strip()}'") from None
    if "inoise_spectrum" not in values:
        raise MeasureError(f"{path}: no inoise_spectrum")
    devices = {name[len("onoise."):]: value for name, value in values.items()
               if name.startswith("onoise.") and name.rsplit(".", 1)[-1] not in NOISE_PARTS}
    total = math.fsum(value ** 2 for value in devices.values())
    if total <= 0:
        raise MeasureError(f"{path}: no device noise")
    gain = math.sqrt(total) / values["inoise_spectrum"]
    shares = sorted(((value / gain, value ** 2 / total, name) for name, value in devices.items()), reverse=True)
    return values["inoise_spectrum"], shares


def figures_noise(run_dir):
    inoise, shares = noise_shares(os.path.join(run_dir, "noise_parts.txt"))
    for density, share, name in shares[:8]:
        print(f"# {name}: {1e9 * density:.2f} nV/rtHz input-referred, {100 * share:.1f} %")
    return {"largest_share_pct": 100 * shares[0][1]}


FIGURES = {
    "noise": figures_noise,
    "gain": figures_gain,
    "offset": figures_offset,
    "ripple": figures_ripple,
    "restart": figures_restart,
    "thd": figures_thd,
    "stability": figures_stability,
    "top": figures_top,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pocketbridgeamp.benches")
    parser.add_argument("kind", choices=sorted(FIGURES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        print("error: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 2
    try:
        figures = FIGURES[args.kind](args.dir)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
