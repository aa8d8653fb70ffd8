"""Command bench model: block runs at one corner, the model fitted to them, and the transistor-level gain beside it."""

import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from pocketbridgeamp import benches, measure, model
from pocketbridgeamp.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "bench" / "model"
TOP = ROOT / "ip" / "pocketbridgeamp.spice"
# the IP with its routed logic as gates, as the long transient benches hold it
GATES = ROOT / "bench" / "pocketbridgeamp_gates.sp"
# The block runs and the three transient runs of the whole IP start together, because the planted
# fault gain_unit_model runs this bench at its corners one after another.
JOBS = 4

# bridge leg of the benches
LEG = 2500.0

# range pins and bridge step of the gain runs
# The mid range gets three times the step, so its output swings as far as the high range's.
HIGH = {"RANGE_LEVEL": 1, "MID_LEVEL": 0, "STEP": "10m"}
MID = {"RANGE_LEVEL": 0, "MID_LEVEL": 1, "STEP": "30m"}

# block runs
F_CAPS = 10e3
F_GBW = 100e3
TONE = 2e3
T_RAMP = 2e-3
T_STOP = 3.5e-3
XP_LIMIT_MV = 10.0

FAILED = re.compile(r"^\s*(error|fatal)|timestep too small|aborted|no such vector|could not find", re.I | re.M)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


# Decks and runs

def fill(template, values):
    """A template from bench/model with every @NAME@ replaced; a name left over is an error."""
    text = (TEMPLATES / template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise MeasureError(f"{template}: nothing fills {', '.join(sorted(set(left)))}")
    return text


def simulate(folder):
    """Run the deck in `folder` in batch; a non-zero exit or an error in the log fails the bench.

    Returns the log and the run's CPU seconds.
    """
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "run.log").read_text(errors="replace")
    failure = FAILED.search(text)
    if process.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {process.returncode}"
        raise MeasureError(f"{folder.name}: ngspice failed ({reason}); see {folder / 'run.log'}")
    return text, usage.ru_utime + usage.ru_stime


def echoed(text, name, where):
    """A figure that a deck printed as 'name = number'."""
    values = [value for key, value in FIGURE.findall(text) if key == name]
    if len(values) != 1:
        raise MeasureError(f"{where}: expected one line '{name} = number', found {len(values)}")
    try:
        number = float(values[0])
    except ValueError:
        raise MeasureError(f"{where}: {name} is not a number ({values[0]})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{where}: {name} is {number}")
    return number


# Measurements

def complex_columns(path, count):
    axis, columns = measure.read_columns(path, 2 * count)
    return axis, [columns[2 * k] + 1j * columns[2 * k + 1] for k in range(count)]


def core_gain(frequency, gain, at_gbw):
    """A0 from the flat low end of |A(f)|, and GBW as |A(f)| f above the dominant pole."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1 or abs(magnitude[1] / magnitude[0] - 1) > 0.01:
        raise MeasureError(f"|A| is not flat at {frequency[0]:.3g} Hz ({magnitude[0]:.4g}, {magnitude[1]:.4g} "
                           f"at {frequency[1]:.3g} Hz): no DC gain to read")
    return float(magnitude[0]), measure.value_at(frequency, gain, at_gbw) * at_gbw


def capacitances(drives, omega):
    """Cin, Cfb and Cp of one side from the held instance driven from the bridge, the feedback side and xp/xn.

    Each drive gives the differential current out of xp/xn into the holding source, i / (j w) = Cin (va - vx)
    + Cfb (vf - vx) - Cp vx - G vx / (j w), where G takes Rb and any other conductance. Differential currents
    over differential voltages give one side's capacitance; anything between xp and xn counts twice in Cp,
    as the differential loop sees it.
    """
    rows, right = [], []
    for current, va, vf, vx in drives:
        charge = current / (1j * omega)
        terms = [va - vx, vf - vx, -vx, -vx / (1j * omega)]
        rows += [[term.real for term in terms], [term.imag for term in terms]]
        right += [charge.real, charge.imag]
    rows, right = np.array(rows), np.array(right)
    if np.linalg.matrix_rank(rows) < 4:
        raise MeasureError("the three drives do not separate Cin, Cfb and Cp")
    solution, *_ = np.linalg.lstsq(rows, right, rcond=None)
    residual = np.linalg.norm(rows @ solution - right) / np.linalg.norm(right)
    if residual > 1e-3:
        raise MeasureError(f"the capacitor fit leaves {100 * residual:.2g} % of the charge unexplained")
    cin, cfb, cp, _ = solution
    if min(cin, cfb) <= 0 or cp < 0:
        raise MeasureError(f"capacitor fit gave Cin {cin:.3g}, Cfb {cfb:.3g}, Cp {cp:.3g}")
    return cin, cfb, cp


def point(axis, frequency, name):
    """Index of `frequency` in a sweep; the sweep must hold it."""
    k = int(np.argmin(np.abs(axis - frequency)))
    if abs(axis[k] / frequency - 1) > 1e-6:
        raise MeasureError(f"{name} holds no point at {frequency:g} Hz")
    return k


def caps_at(folder, frequency):
    """Differential current and voltages of the held instances (high, low, mid) at one frequency, for each drive."""
    high, low, mid = [], [], []
    for drive in ("bridge", "feedback", "input"):
        axis, columns = complex_columns(folder / f"caps_{drive}.txt", 12)
        k = point(axis, frequency, f"caps_{drive}.txt")
        high.append([column[k] for column in columns[:4]])
        low.append([column[k] for column in columns[4:8]])
        mid.append([column[k] for column in columns[8:]])
    return high, low, mid


def rrl_capacitances(folder, frequency):
    """C_M, Csens and Cint of one side, from the Miller pair and the lone integrator at one frequency.

    The current into the integrator's sense inputs crosses Csens onto the virtual ground and then Cint,
    so it gives Csens against the drive and Cint against the integrator's output. Cint comes out as
    the integrator's gain sees it, with its finite gain included.
    """
    axis, (current, drive, output, miller_current, miller) = complex_columns(folder / "rrl.txt", 5)
    k = point(axis, frequency, "rrl.txt")
    omega = 2 * math.pi * axis[k]
    values = {"C_M": miller_current[k] / (1j * omega * miller[k]),
              "Csens": current[k] / (1j * omega * drive[k]),
              "Cint": -current[k] / (1j * omega * output[k])}
    for name, value in values.items():
        if value.real <= 0 or abs(value.imag) > 0.05 * value.real:
            raise MeasureError(f"{name} reads {value:.4g} F, not a capacitance")
    return tuple(value.real for value in values.values())


def injection_gm(folder, frequency, axis, gain, c_miller):
    """gm4 from the held core's output over the drive on vrp/vrn, A4 = gm4 / (j w C_M).

    The little that reaches xp/xn is taken off through the core's own gain, which loop.txt holds as
    -vout / vx.
    """
    axis4, (output, inputs, drive) = complex_columns(folder / "gm4.txt", 3)
    k = point(axis4, frequency, "gm4.txt")
    a4 = (output[k] + gain[point(axis, frequency, "loop.txt")] * inputs[k]) / drive[k]
    gm4 = -2 * math.pi * axis4[k] * c_miller * a4.imag
    # A sign flip here turns the ripple loop's feedback positive.
    if gm4 <= 0 or abs(a4.real) > 0.05 * abs(a4):
        raise MeasureError(f"vrp/vrn reach the output as {a4:.4g} V/V: Gm4 does not integrate on C_M "
                           "the way the ripple loop needs")
    return gm4


def chopper_resistance(folder, frequency, leg):
    """On-resistance of one CHin gate: the same current crosses a bridge leg and the gate."""
    axis, (legs, chopper) = complex_columns(folder / "chopper.txt", 2)
    k = int(np.argmin(np.abs(axis - frequency)))
    if abs(legs[k]) == 0:
        raise MeasureError("no current through the bridge legs")
    resistance = leg * chopper[k] / legs[k]
    if resistance.real <= 0 or abs(resistance.imag) > 0.01 * resistance.real:
        raise MeasureError(f"the input chopper reads {resistance:.4g} Ohm, not a resistance")
    return resistance.real


def harmonic_db(time, value, start, cycles, tone, order, points=1024):
    """Level of harmonic `order` against the fundamental over whole cycles of `tone` from `start`."""
    stop = start + cycles / tone
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"{cycles} cycles from {start:.6g} s lie outside the run")
    grid = start + np.arange(cycles * points) / (points * tone)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value)))
    fundamental = spectrum[cycles]
    if fundamental == 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(max(spectrum[order * cycles], 1e-30) / fundamental), 2 * fundamental / len(grid)


# The bench

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def prepare(work, env):
    """Write every deck of the bench; returns deck name -> run folder."""
    common = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "TOP": TOP, "GATES": GATES}
    decks = {
        "blocks_ac": fill("blocks_ac.sp", common),
        "gain_bridge": fill("gain.sp", {**common, **HIGH, "LEG": f"{LEG:g}"}),
        "gain_short": fill("gain.sp", {**common, **HIGH, "LEG": "1m"}),
        "gain_mid": fill("gain.sp", {**common, **MID, "LEG": f"{LEG:g}"}),
        "noise_hi": fill("noise.sp", {**common, "RANGE_LEVEL": 1}),
        "noise_lo": fill("noise.sp", {**common, "RANGE_LEVEL": 0}),
    }
    folders = {}
    for name, text in decks.items():
        folder = work / name
        folder.mkdir(exist_ok=True)
        (folder / "run.sp").write_text(text)
        folders[name] = folder
    return common, folders


def run_all(work, env):
    common, folders = prepare(work, env)
    logs, cpu, errors = {}, {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(simulate, folder) for name, folder in folders.items()}
        try:
            logs["blocks_ac"], cpu["blocks_ac"] = futures["blocks_ac"].result()
            frequency, (_, loop, _) = complex_columns(folders["blocks_ac"] / "loop.txt", 3)
            # the output should swing 1.6 Vppd: the injection is its peak over |T| at the tone
            full_scale = model.PARAMETERS["full_scale_vppd"][0]
            amplitude = full_scale / 2 / measure.value_at(frequency, loop, TONE)
            folder = work / "openloop"
            folder.mkdir(exist_ok=True)
            (folder / "run.sp").write_text(fill("openloop.sp", {**common, "AMPLITUDE": f"{amplitude:.6g}"}))
            folders["openloop"] = folder
            futures["openloop"] = pool.submit(simulate, folder)
        except MeasureError as error:
            errors.append(str(error))
        for name, future in futures.items():
            if name in logs:
                continue
            try:
                logs[name], cpu[name] = future.result()
            except MeasureError as error:
                errors.append(str(error))
    if errors:
        raise MeasureError("; ".join(errors))
    return folders, logs, cpu


def fit(folders, logs, env):
    """Fitted parameters, transistor figures and checks, from the finished runs."""
    figures = {}

    # operating points
    figures["xp_vcmi_mv"] = measure.worst([echoed(logs[name], "xp_vcmi_mv", name)
                                           for name in ("blocks_ac", "noise_hi", "noise_lo")], "max")
    if figures["xp_vcmi_mv"] > XP_LIMIT_MV:
        raise MeasureError(f"xp/xn sit {figures['xp_vcmi_mv']:.3g} mV from vcmi: a false operating point")

    # core gain and loop gain
    frequency, (gain, loop, beta) = complex_columns(folders["blocks_ac"] / "loop.txt", 3)
    a0, gbw = core_gain(frequency, gain, F_GBW)
    figures["t_hi_6k"] = measure.value_at(frequency, loop, 3 * TONE)
    figures["beta_hi_loop"] = measure.value_at(frequency, beta, F_CAPS)

    # capacitors, one side
    high, low, mid = caps_at(folders["blocks_ac"], F_CAPS)
    cin, cfb, cp = capacitances(high, 2 * math.pi * F_CAPS)
    cin_lo, cfb_lo, cp_lo = capacitances(low, 2 * math.pi * F_CAPS)
    cin_mid, cfb_mid, cp_mid = capacitances(mid, 2 * math.pi * F_CAPS)
    figures["cin_lo_ff"] = 1e15 * cin_lo
    figures["cin_mid_ff"] = 1e15 * cin_mid

    # ripple-reduction loop
    c_miller, csens, cint = rrl_capacitances(folders["blocks_ac"], F_CAPS)
    gm4 = injection_gm(folders["blocks_ac"], F_CAPS, frequency, gain, c_miller)

    # open-loop third harmonic at the full-scale output
    time, (output, _) = measure.read_columns(folders["openloop"] / "openloop.txt", 2)
    cycles = int(round((T_STOP - T_RAMP) * TONE))
    hd3_open, amplitude = harmonic_db(time, output, T_RAMP, cycles, TONE, 3)
    figures["hd3_open_db"] = hd3_open
    figures["vout_open_vpk"] = amplitude

    # closed-loop gains of the whole IP
    # the gain bench's own measure, with its check that settle is low in both windows
    bridge = benches.figures_gain(str(folders["gain_bridge"]))
    gain_bridge = bridge["gain"]
    gain_short = benches.figures_gain(str(folders["gain_short"]))["gain"]
    figures["gain_hi_transistors"] = gain_bridge
    figures["gain_hi_short_transistors"] = gain_short
    figures["settle_fall_us"] = bridge["settle_us"]
    figures["gain_mid_transistors"] = benches.figures_gain(str(folders["gain_mid"]))["gain"]

    parameters = {name: value for name, (value, _) in model.PARAMETERS.items()}
    parameters.update({
        "cin_ff": 1e15 * cin, "cfb_ff": 1e15 * cfb, "cfb_lo_ff": 1e15 * cfb_lo, "cfb_mid_ff": 1e15 * cfb_mid,
        "cp_ff": 1e15 * cp, "cp_lo_ff": 1e15 * cp_lo, "cp_mid_ff": 1e15 * cp_mid,
        "a0": a0, "gbw_mhz": 1e-6 * gbw,
        "e_s_pct": 100 * model.settling_loss(gain_bridge, gain_short),
        "vn_hi_nv": echoed(logs["noise_hi"], "vn_nv", "noise_hi"),
        "vn_lo_nv": echoed(logs["noise_lo"], "vn_nv", "noise_lo"),
        "k3_per_v2": 4 * 10 ** (hd3_open / 20) / amplitude ** 2,
        "r_on_ohm": chopper_resistance(folders["blocks_ac"], F_CAPS, LEG),
        "gm4_us": 1e6 * gm4, "csens_ff": 1e15 * csens, "cint_ff": 1e15 * cint, "c_miller_ff": 1e15 * c_miller,
        "temp_c": float(env["SIGNOFF_TEMP"]),
    })
    return parameters, figures


FITTED = ("cin_ff", "cfb_ff", "cfb_lo_ff", "cfb_mid_ff", "cp_ff", "cp_lo_ff", "cp_mid_ff", "a0", "gbw_mhz",
          "e_s_pct", "r_on_ohm", "vn_hi_nv", "vn_lo_nv", "k3_per_v2", "gm4_us", "csens_ff", "cint_ff", "c_miller_ff")
BESIDE = (("gain_hi_model", "gain_hi_transistors", "high-range gain, 2.5 kOhm legs"),
          ("gain_hi_blocks", "gain_hi_transistors", "the same from block runs alone, 4 f (R + Ron) Cin"),
          ("gain_mid_model", "gain_mid_transistors", "mid-range gain, 2.5 kOhm legs"),
          ("beta_hi", "beta_hi_loop", "feedback factor, high range"),
          ("t_hi_3f", "t_hi_6k", "loop gain at 6 kHz, high range"),
          ("e_s_estimate_pct", "e_s_pct", "bridge settling loss (estimate 4 f R Cin against the runs)"))
RIPPLE = (("ripple_off_mvpp", "triangle with the loop off, mVpp"),
          ("tau_rrl_hi_us", "time constant, high range, us"),
          ("tau_rrl_mid_us", "time constant, mid range, us"),
          ("tau_rrl_lo_us", "time constant, low range, us"),
          ("rrl_slowdown_mid", "mid range against high"),
          ("rrl_slowdown_lo", "low range against high"),
          ("ripple_on_hi_mvpp", "tone when the offset bench's window opens, mVpp"),
          ("ripple_on_lo_mvpp", "tone when the low-range ripple bench's window opens, mVpp"),
          ("ripple_floor_mvpp", "tone of the integrator's offset alone, mVpp"))


def report(parameters, predictions, figures, cpu, corner):
    print(f"# model at {corner}: fitted parameters")
    for name in FITTED:
        print(f"#   {name:18s} {parameters[name]:12.6g}  {model.PARAMETERS[name][1]}")
    print("# model against transistors")
    print(f"#   {'what':62s} {'model':>10s} {'runs':>10s}")
    merged = {**parameters, **predictions, **figures}
    for mine, theirs, about in BESIDE:
        print(f"#   {about:62s} {merged[mine]:10.5g} {merged[theirs]:10.5g}")
    print(f"# ripple-reduction loop, {parameters['vos_chopped_mv']:g} mV chopped and "
          f"{parameters['vos_integrator_mv']:g} mV of integrator offset")
    for name, about in RIPPLE:
        print(f"#   {about:62s} {predictions[name]:10.5g}")
    print("# CPU seconds of each run: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items()))
    values = {**{name: parameters[name] for name in FITTED}, **predictions, **figures}
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        env = environment()
        work = pathlib.Path(env["SIGNOFF_DIR"])
        folders, logs, cpu = run_all(work, env)
        parameters, figures = fit(folders, logs, env)
        predictions = model.predict(parameters)
    except (MeasureError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures["gain_agree_pct"] = 100 * abs(predictions["gain_hi_model"] / figures["gain_hi_transistors"] - 1)
    figures["gain_agree_blocks_pct"] = 100 * abs(predictions["gain_hi_blocks"] / figures["gain_hi_transistors"] - 1)
    figures["cpu_s"] = sum(cpu.values())
    (work / "fitted.json").write_text(json.dumps({name: parameters[name] for name in model.PARAMETERS}, indent=1) + "\n")
    report(parameters, predictions, figures, cpu, env["SIGNOFF_CORNER"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
