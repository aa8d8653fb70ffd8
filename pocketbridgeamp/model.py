"""Behavioural model of pocketbridgeamp: gain, residual offset and ripple, noise and dynamic range, distortion.

    python3 -m pocketbridgeamp.model [--params fitted.json] [--set name=value ...]
"""

import argparse
import csv
import json
import math
import sys

BOLTZMANN = 1.380649e-23

# Typical values at tt, from the block runs of bench model on the extracted core. A file of fitted
# parameters or --set replaces any of them.
PARAMETERS = {
    "cin_ff": (2988.0, "input capacitance, one side"),
    "cfb_ff": (29.88, "feedback capacitance, high range, one side"),
    "cfb_lo_ff": (298.8, "feedback capacitance, low range, one side"),
    "cfb_mid_ff": (89.63, "feedback capacitance, mid range, one side"),
    "cp_ff": (766.5, "everything else on xp, high range (parked units and amplifier input included)"),
    "cp_lo_ff": (497.6, "everything else on xp, low range"),
    "cp_mid_ff": (706.7, "everything else on xp, mid range (parked units and amplifier input included)"),
    "a0": (7.26e5, "open-loop DC gain of ccia_core, differential"),
    "gbw_mhz": (6.08, "gain-bandwidth product of ccia_core, |A(f)| f above its dominant pole"),
    "e_s_pct": (0.605, "gain lost to the bridge charging Cin after each chopper edge, 2.5 kOhm legs"),
    "r_leg_ohm": (2500.0, "bridge leg resistance"),
    "r_on_ohm": (142.0, "on-resistance of one CHin gate at the bridge common mode"),
    "f_chop_khz": (200.0, "chopper frequency"),
    "duty_pct": (50.2, "clock duty cycle"),
    "vos_chopped_mv": (1.0, "chopped offset at xp/xn (input pair and everything before CHout)"),
    "gm4_us": (3.402, "transconductance of Gm4 into the Miller node, one side (read against c_miller_ff)"),
    "csens_ff": (458.7, "sense capacitor of the ripple-reduction loop, one side"),
    "cint_ff": (1593.1, "integrating capacitor of the ripple-reduction loop, one side, as its gain sees it"),
    "c_miller_ff": (5821.7, "Miller capacitance of ccia_core, one side (two 38 x 38 um MIM units)"),
    "vos_integrator_mv": (1.0, "input offset of the ripple-reduction loop's integrator (about its sigma)"),
    "rrl_run_hi_us": (27.5, "loop's run when the offset bench's window opens (7.5 periods after settle, 2 frozen)"),
    "rrl_run_lo_us": (100.0, "loop's run when the low-range ripple bench's window opens (22 periods after settle)"),
    "dvgs_n_mv": (1.0, "Vgs mismatch of the NMOS cascodes"),
    "dvgs_p_mv": (1.0, "Vgs mismatch of the PMOS cascodes"),
    "gf_gm1_n": (0.0112, "g_F / gm1 for the NMOS cascodes (14.2 uV/mV measured with Ctot/Cin of 1.27)"),
    "gf_gm1_p": (0.00592, "g_F / gm1 for the PMOS cascodes (7.5 uV/mV measured with Ctot/Cin of 1.27)"),
    "vn_hi_nv": (25.1, "input-referred white noise at 200 kHz, high range, bridge included"),
    "vn_lo_nv": (25.1, "input-referred white noise at 200 kHz, low range, bridge included"),
    "k3_per_v2": (1.08e-3, "third-order compression of ccia_core: HD3 = k3 Vo^2 / 4 in open loop, Vo the peak output"),
    "full_scale_vppd": (1.6, "full-scale differential output"),
    "tone_khz": (2.0, "tone of the distortion figures"),
    "band_low_hz": (10.0, "lower edge of the signal band"),
    "band_high_hz": (2000.0, "upper edge of the signal band"),
    "temp_c": (27.0, "temperature, for the bridge's thermal noise"),
}


class ModelError(Exception):
    pass


# Gain

def feedback_factor(cin, cfb, cp):
    """beta = Cfb / (Cin + Cfb + Cp): capacitive divider from the fed-back output to xp/xn."""
    return cfb / (cin + cfb + cp)


def loop_gain(a0, beta):
    """T = A0 beta: open-loop gain times the feedback factor."""
    return a0 * beta


def closed_loop_gain(cin, cfb, cp, a0, e_s):
    """G = (Cin / Cfb) / (1 + 1 / (A0 beta)) (1 - e_s): charge balance at xp/xn with a finite-gain amplifier."""
    if e_s < 0:
        raise ModelError(f"e_s is {e_s:.3g}, but the bridge can only lose gain")
    return (cin / cfb) / (1 + 1 / loop_gain(a0, feedback_factor(cin, cfb, cp))) * (1 - e_s)


def settling_loss(gain_bridge, gain_short):
    """e_s = 1 - G(2.5 kOhm legs) / G(0 Ohm legs): defined by the two closed-loop runs."""
    return 1 - gain_bridge / gain_short


def settling_loss_estimate(r_leg, cin, f_chop):
    """e_s ~ 4 f_ch R_leg Cin: each edge moves 2 Cin Vin through R_leg with time constant R_leg Cin,
    and the loop integrates that charge's delay as an error twice a period."""
    return 4 * f_chop * r_leg * cin


# Offset and ripple

def duty_offset(duty, vos_chopped, cin, ctot):
    """(2D - 1) Vos Ctot / Cin: the loop nulls the average of the demodulated input (design review, S2)."""
    return (2 * duty - 1) * vos_chopped * ctot / cin


def cascode_offset(dvgs, gf_over_gm1, cin, ctot):
    """dVgs g_F / gm1 Ctot / Cin: an unchopped cascode mismatch turns into current through the folding
    node's conductance after CHout (design review, R4)."""
    return dvgs * gf_over_gm1 * ctot / cin


def chopper_ripple(gbw, vos_chopped, f_chop):
    """pi GBW Vos / f_ch, peak to peak: CHout turns gm1 Vos into a square wave that the Miller
    capacitors integrate for half a period (gm1 / Cc = 2 pi GBW)."""
    return math.pi * gbw * vos_chopped / f_chop


def triangle_tone(peak_to_peak):
    """8 A / pi^2: peak to peak of a triangle's fundamental, which is what the ripple benches read."""
    return 8 * peak_to_peak / math.pi ** 2


# Ripple-reduction loop

def rrl_time_constant(cint, c_miller, csens, gm4):
    """tau = Cint C_M / (Csens gm4): Csens turns the triangle's slope I / C_M into a current that CH4
    demodulates onto Cint, and Gm4 takes gm4 vr back off the current I before CHout. This is the loop
    with the main loop out of the way; in a range it is slower by main_loop_slowdown."""
    return cint * c_miller / (csens * gm4)


def main_loop_slowdown(loop_gain_chop):
    """S = (pi x / 2) / tanh(pi x / 2), x = |T(f_ch)|: how much slower the main loop makes the RRL.

    The main loop passes harmonic n of the chopped current to the output as 1 / (1 + T(n f_ch)), with
    T(f) = beta GBW / (j f) at these frequencies. CH4 keeps its in-phase part, n^2 / (n^2 + x^2), and
    the square wave weighs the harmonics by 8 / (pi^2 n^2), which sums to 2 tanh(pi x / 2) / (pi x).
    """
    x = abs(loop_gain_chop)
    if x == 0:
        return 1.0
    return (math.pi * x / 2) / math.tanh(math.pi * x / 2)


def main_loop_flattening(loop_gain_chop):
    """|1 / (1 + T(f_ch))|: what the main loop leaves of the chopper tone at the output."""
    return abs(1 / (1 + loop_gain_chop))


def integrator_floor(vos_integrator):
    """16 Vx / pi^2: CH4 chops the integrator's offset onto Csens as a square of 2 Vx peak to peak, and
    the loop settles on a triangle of the same size, whose tone this is."""
    return triangle_tone(2 * vos_integrator)


def floor_in_range(floor, loop_gain_chop):
    """floor S |1 / (1 + T(f_ch))|: the loop settles where the in-phase part of the sensed swing is
    2 Vx, so in a range with main-loop gain at f_ch it leaves S times the current behind, and the main
    loop then flattens the tone that this current makes."""
    return floor * main_loop_slowdown(loop_gain_chop) * main_loop_flattening(loop_gain_chop)


def ripple_with_rrl(tone_off, floor, run, tau):
    """sqrt((tone_off e^(-t/tau))^2 + (floor (1 - e^(-t/tau)))^2): the tone a time t after the freeze
    ends, decaying from its value with the loop off towards the floor. The chopped offset and the
    integrator's offset are independent, so their parts add in power."""
    decay = math.exp(-run / tau)
    return math.hypot(tone_off * decay, floor * (1 - decay))


# Noise

def bridge_noise(r_leg, temp_c):
    """sqrt(4 k T 2 R_leg): thermal noise of the two bridge legs in series."""
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * 2 * r_leg)


def dynamic_range_db(full_scale_vppd, gain, vn, band_low, band_high):
    """20 log10((FS / (2 sqrt 2) / G) / (vn sqrt(f_high - f_low))): full-scale sine over the white
    floor in the band, both at the input."""
    if vn <= 0 or band_high <= band_low:
        raise ModelError("the noise and the band must be positive")
    signal = full_scale_vppd / (2 * math.sqrt(2)) / gain
    return 20 * math.log10(signal / (vn * math.sqrt(band_high - band_low)))


# Distortion

def loop_gain_at(frequency, a0, gbw, beta):
    """T(f) = A0 beta / (1 + j f A0 / GBW): one dominant pole at GBW / A0."""
    return a0 * beta / (1 + 1j * frequency * a0 / gbw)


def hd3(k3, amplitude, a0, gbw, beta, tone):
    """HD3 = k3 Vo^2 / 4 / |1 + T(3 f)|: the core's cubic term at the output amplitude, divided by the
    loop gain at the third harmonic."""
    return abs(k3) * amplitude ** 2 / 4 / abs(1 + loop_gain_at(3 * tone, a0, gbw, beta))


def db(ratio):
    if ratio <= 0:
        raise ModelError(f"{ratio:.3g} has no level in dB")
    return 20 * math.log10(ratio)


# Predictions

def predict(values):
    """Every prediction of the model, in the units of its name, from a full set of parameters."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    p = {name: float(values[name]) for name in PARAMETERS}
    cin = 1e-15 * p["cin_ff"]
    cfb, cfb_lo, cfb_mid = 1e-15 * p["cfb_ff"], 1e-15 * p["cfb_lo_ff"], 1e-15 * p["cfb_mid_ff"]
    cp, cp_lo, cp_mid = 1e-15 * p["cp_ff"], 1e-15 * p["cp_lo_ff"], 1e-15 * p["cp_mid_ff"]
    gbw, f_chop, tone = 1e6 * p["gbw_mhz"], 1e3 * p["f_chop_khz"], 1e3 * p["tone_khz"]
    # e_s is fitted in the high range and used in every range, because the bridge loss depends on the
    # legs and Cin, which the ranges share.
    e_s = p["e_s_pct"] / 100
    # CHin's own gates delay Cin's charge as the legs do, in every run. With the legs' own estimate
    # this gives a gain from block runs alone, gain_hi_blocks, beside the one with the fitted e_s.
    e_on = settling_loss_estimate(p["r_on_ohm"], cin, f_chop)
    if min(cin, cfb, cfb_lo, cfb_mid, p["a0"], gbw, f_chop) <= 0 or min(cp, cp_lo, cp_mid) < 0:
        raise ModelError("capacitances, gain, bandwidth and clock must be positive")
    if min(p["gm4_us"], p["csens_ff"], p["cint_ff"], p["c_miller_ff"]) <= 0:
        raise ModelError("gm4, Csens, Cint and C_M must be positive")
    if min(p["rrl_run_hi_us"], p["rrl_run_lo_us"]) < 0:
        raise ModelError("the loop's run times must not be negative")
    beta_hi = feedback_factor(cin, cfb, cp)
    beta_lo = feedback_factor(cin, cfb_lo, cp_lo)
    beta_mid = feedback_factor(cin, cfb_mid, cp_mid)
    ctot = cin + cfb + cp
    gain_lo = closed_loop_gain(cin, cfb_lo, cp_lo, p["a0"], e_s)
    vos = 1e-3 * p["vos_chopped_mv"]
    amplitude = p["full_scale_vppd"] / 2

    # ripple-reduction loop
    tau = rrl_time_constant(1e-15 * p["cint_ff"], 1e-15 * p["c_miller_ff"], 1e-15 * p["csens_ff"],
                            1e-6 * p["gm4_us"])
    t_chop = {name: loop_gain_at(f_chop, p["a0"], gbw, beta)
              for name, beta in (("hi", beta_hi), ("mid", beta_mid), ("lo", beta_lo))}
    tau_range = {name: tau * main_loop_slowdown(t) for name, t in t_chop.items()}
    ripple_off = chopper_ripple(gbw, vos, f_chop)
    floor = integrator_floor(1e-3 * p["vos_integrator_mv"])
    ripple_on = {name: ripple_with_rrl(triangle_tone(ripple_off) * main_loop_flattening(t_chop[name]),
                                       floor_in_range(floor, t_chop[name]),
                                       1e-6 * p[f"rrl_run_{name}_us"], tau_range[name])
                 for name in ("hi", "lo")}
    return {
        "gain_ideal_hi": cin / cfb,
        "beta_hi": beta_hi,
        "beta_lo": beta_lo,
        "beta_mid": beta_mid,
        "loop_gain_hi": loop_gain(p["a0"], beta_hi),
        "gain_hi_model": closed_loop_gain(cin, cfb, cp, p["a0"], e_s),
        "gain_lo_model": gain_lo,
        "gain_mid_model": closed_loop_gain(cin, cfb_mid, cp_mid, p["a0"], e_s),
        "e_s_estimate_pct": 100 * settling_loss_estimate(p["r_leg_ohm"], cin, f_chop),
        "e_on_pct": 100 * e_on,
        "gain_hi_blocks": closed_loop_gain(
            cin, cfb, cp, p["a0"], settling_loss_estimate(p["r_leg_ohm"] + p["r_on_ohm"], cin, f_chop)),
        "offset_duty_uv": 1e6 * duty_offset(p["duty_pct"] / 100, vos, cin, ctot),
        "offset_cascode_n_uv": 1e6 * cascode_offset(1e-3 * p["dvgs_n_mv"], p["gf_gm1_n"], cin, ctot),
        "offset_cascode_p_uv": 1e6 * cascode_offset(1e-3 * p["dvgs_p_mv"], p["gf_gm1_p"], cin, ctot),
        "ripple_off_mvpp": 1e3 * ripple_off,
        "tau_rrl_hi_us": 1e6 * tau_range["hi"],
        "tau_rrl_mid_us": 1e6 * tau_range["mid"],
        "tau_rrl_lo_us": 1e6 * tau_range["lo"],
        "rrl_slowdown_mid": tau_range["mid"] / tau_range["hi"],
        "rrl_slowdown_lo": tau_range["lo"] / tau_range["hi"],
        "ripple_on_hi_mvpp": 1e3 * ripple_on["hi"],
        "ripple_on_lo_mvpp": 1e3 * ripple_on["lo"],
        "ripple_floor_mvpp": 1e3 * floor,
        "vn_bridge_nv": 1e9 * bridge_noise(p["r_leg_ohm"], p["temp_c"]),
        "dr_db": dynamic_range_db(p["full_scale_vppd"], gain_lo, 1e-9 * p["vn_lo_nv"],
                                  p["band_low_hz"], p["band_high_hz"]),
        "t_hi_3f": abs(loop_gain_at(3 * tone, p["a0"], gbw, beta_hi)),
        "hd3_hi_db": db(hd3(p["k3_per_v2"], amplitude, p["a0"], gbw, beta_hi, tone)),
        "hd3_lo_db": db(hd3(p["k3_per_v2"], amplitude, p["a0"], gbw, beta_lo, tone)),
    }


# Parameters from files and the command line

def read_parameters(path):
    """name/value pairs from a JSON object or a two-column CSV (name,value, header optional)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    if path.endswith(".json"):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: {error}") from None
        if not isinstance(data, dict):
            raise ModelError(f"{path}: expected an object of name: value")
        pairs = list(data.items())
    else:
        pairs = []
        for number, row in enumerate(csv.reader(text.splitlines()), 1):
            if not row or row[0].strip().startswith("#"):
                continue
            if len(row) != 2:
                raise ModelError(f"{path}:{number}: expected name,value")
            if number == 1 and row[0].strip() == "name":
                continue
            pairs.append((row[0].strip(), row[1].strip()))
    return dict(check_value(name, value, path) for name, value in pairs)


def check_value(name, value, where):
    if name not in PARAMETERS:
        raise ModelError(f"{where}: unknown parameter {name}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {name} is not a number ({value!r})") from None
    if not math.isfinite(number):
        raise ModelError(f"{where}: {name} is {number}")
    return name, number


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pocketbridgeamp.model",
                                     description="Predictions of the model from typed-in or fitted parameters.")
    parser.add_argument("--params", help="JSON or CSV file of fitted parameters")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--list", action="store_true", help="list the parameters and their defaults")
    args = parser.parse_args(argv)
    if args.list:
        for name, (value, about) in PARAMETERS.items():
            print(f"{name:16s} {value:<10g} {about}")
        return 0
    values = {name: value for name, (value, _) in PARAMETERS.items()}
    try:
        if args.params:
            values.update(read_parameters(args.params))
        for item in args.set:
            name, _, text = item.partition("=")
            values.update([check_value(name.strip(), text.strip(), "--set")])
        predictions = predict(values)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"# {name} = {value:.6g}")
    for name, value in predictions.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
