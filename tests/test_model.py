import math
from pathlib import Path

import pytest

from pocketbridgeamp import model
from pocketbridgeamp.model import ModelError

CASES = Path(__file__).resolve().parent / "cases"


def defaults():
    return {name: value for name, (value, _) in model.PARAMETERS.items()}


# gain

def test_feedback_factor_is_cfb_over_the_total():
    assert model.feedback_factor(3000, 30, 770) == pytest.approx(30 / 3800)


def test_closed_loop_gain_by_hand():
    # beta = 1/101 and A0 = 9999, so A0 beta = 99 and G = 100 / (1 + 1/99) = 99
    assert model.closed_loop_gain(100, 1, 0, 9999, 0) == pytest.approx(99.0)
    assert model.closed_loop_gain(100, 1, 0, 9999, 0.01) == pytest.approx(98.01)
    # Cp lowers beta: Ctot = 202, A0 beta = 49.5, G = 100 / (1 + 1/49.5)
    assert model.closed_loop_gain(100, 1, 101, 9999, 0) == pytest.approx(100 * 49.5 / 50.5)


def test_settling_loss_lowers_the_gain():
    e_s = model.settling_loss(99.29, 99.89)
    assert e_s == pytest.approx(0.6 / 99.89, rel=1e-3)
    assert model.closed_loop_gain(100, 1, 0, 1e12, e_s) < 100
    with pytest.raises(ModelError):
        model.closed_loop_gain(100, 1, 0, 1e12, model.settling_loss(99.89, 99.29))


def test_settling_loss_estimate():
    assert model.settling_loss_estimate(2500, 3e-12, 200e3) == pytest.approx(0.006)


# offset and ripple

def test_duty_offset():
    # 50.2 % duty, 1 mV at xp/xn, Ctot/Cin = 1.25: 0.004 x 1.25 mV = 5 uV
    assert model.duty_offset(0.502, 1e-3, 3.0, 3.75) == pytest.approx(5e-6)
    assert model.duty_offset(0.498, 1e-3, 3.0, 3.75) == pytest.approx(-5e-6)
    assert model.duty_offset(0.5, 1e-3, 3.0, 3.75) == 0


def test_cascode_offset():
    assert model.cascode_offset(1e-3, 0.0112, 3.0, 3.75) == pytest.approx(14e-6)


def test_chopper_ripple():
    # pi x 6 MHz x 1 mV / 200 kHz
    assert model.chopper_ripple(6e6, 1e-3, 200e3) == pytest.approx(94.25e-3, rel=1e-4)


def test_triangle_tone():
    # a 100 mVpp triangle carries 81.06 mVpp at its fundamental
    assert model.triangle_tone(0.1) == pytest.approx(0.081057, rel=1e-4)


# ripple-reduction loop

def test_rrl_time_constant():
    # 1.6 pF x 5.8 pF / (0.46 pF x 3.3 uS) = 6.113 us
    assert model.rrl_time_constant(1.6e-12, 5.8e-12, 0.46e-12, 3.3e-6) == pytest.approx(6.1133e-6, rel=1e-4)
    # more Csens or gm4 makes it faster, more Cint or C_M slower
    assert model.rrl_time_constant(1.6e-12, 5.8e-12, 0.92e-12, 3.3e-6) == pytest.approx(3.0567e-6, rel=1e-4)
    assert model.rrl_time_constant(3.2e-12, 5.8e-12, 0.46e-12, 3.3e-6) == pytest.approx(12.227e-6, rel=1e-4)


def test_main_loop_slowdown_by_hand():
    # x = 2: pi / tanh(pi) = 3.1416 / 0.99627 = 3.1534
    assert model.main_loop_slowdown(-2j) == pytest.approx(3.1534, rel=1e-4)
    # x = 0.5: (pi / 4) / tanh(pi / 4) = 0.78540 / 0.65579 = 1.1976
    assert model.main_loop_slowdown(0.5) == pytest.approx(1.1976, rel=1e-4)
    assert model.main_loop_slowdown(0) == 1
    # the closed form is the sum over the odd harmonics it replaces
    x = 2.4
    in_phase = sum(8 / (math.pi ** 2 * n ** 2) * n ** 2 / (n ** 2 + x ** 2) for n in range(1, 200001, 2))
    assert model.main_loop_slowdown(x) == pytest.approx(1 / in_phase, rel=1e-4)


def test_slowdown_of_the_design_review():
    # A0 7.26e5, GBW 6.08 MHz and the three feedback factors: low 3.6 and mid 1.33 times the high range
    hi, mid, lo = (model.main_loop_slowdown(model.loop_gain_at(200e3, 7.26e5, 6.08e6, beta))
                   for beta in (29.88 / 3784.38, 89.63 / 3784.33, 298.8 / 3784.4))
    assert hi == pytest.approx(1.0469, rel=1e-3)
    assert lo / hi == pytest.approx(3.605, rel=1e-3)
    assert mid / hi == pytest.approx(1.3315, rel=1e-3)


def test_main_loop_flattening():
    assert model.main_loop_flattening(-0.75j) == pytest.approx(0.8)
    assert model.main_loop_flattening(0) == 1


def test_integrator_floor():
    # a 2 mVpp triangle: 16 x 1 mV / pi^2
    assert model.integrator_floor(1e-3) == pytest.approx(1.6211e-3, rel=1e-4)


def test_floor_in_range():
    # x = 2: S = 3.1534 and |1 / (1 - 2j)| = 1 / sqrt 5
    assert model.floor_in_range(1e-3, -2j) == pytest.approx(1e-3 * 3.1534 / math.sqrt(5), rel=1e-4)
    assert model.floor_in_range(1e-3, 0) == 1e-3


def test_ripple_with_rrl():
    # frozen, the tone is the loop-off one; long after, the floor
    assert model.ripple_with_rrl(80e-3, 2e-3, 0, 6e-6) == pytest.approx(80e-3)
    assert model.ripple_with_rrl(80e-3, 2e-3, 1e-3, 6e-6) == pytest.approx(2e-3)
    # one time constant: 80 mV / e = 29.43 mV against 2 mV x 0.632 = 1.264 mV, in power
    assert model.ripple_with_rrl(80e-3, 2e-3, 6e-6, 6e-6) == pytest.approx(math.hypot(29.430e-3, 1.2642e-3),
                                                                           rel=1e-4)
    # 27.5 us at 6.35 us: 80 mV x 0.01316 = 1.053 mV
    assert model.ripple_with_rrl(80e-3, 0, 27.5e-6, 6.35e-6) == pytest.approx(1.0527e-3, rel=1e-3)


# noise

def test_bridge_noise_of_5_kohm():
    assert model.bridge_noise(2500, 27) == pytest.approx(9.104e-9, rel=1e-3)


def test_dynamic_range_by_hand():
    # 1.6 Vppd / 2 sqrt 2 / 10 = 56.57 mV rms; 25 nV x sqrt(1990 Hz) = 1.1152 uV
    assert model.dynamic_range_db(1.6, 10, 25e-9, 10, 2000) == pytest.approx(94.105, abs=0.01)
    assert model.dynamic_range_db(1.6, 100, 25e-9, 10, 2000) == pytest.approx(74.105, abs=0.01)
    with pytest.raises(ModelError):
        model.dynamic_range_db(1.6, 10, 25e-9, 2000, 10)


# distortion

def test_hd3_uses_the_loop_gain_at_the_third_harmonic():
    # T(6 kHz) = 1e4 / (1 + 1000 j), |1 + T| = |1.01 - 10 j| = 10.0509
    value = model.hd3(1e-3, 0.8, 1e6, 6e6, 0.01, 2e3)
    assert value == pytest.approx(1e-3 * 0.64 / 4 / 10.0509, rel=1e-4)
    assert model.db(value) == pytest.approx(-95.96, abs=0.01)


def test_loop_gain_rolls_off_above_the_dominant_pole():
    assert abs(model.loop_gain_at(0, 1e6, 6e6, 0.01)) == pytest.approx(1e4)
    assert abs(model.loop_gain_at(60e3, 1e6, 6e6, 0.01)) == pytest.approx(1.0, rel=1e-4)


# predictions and parameters

def test_predictions_from_the_defaults():
    predictions = model.predict(defaults())
    assert 99 < predictions["gain_hi_model"] < 100
    assert 9.9 < predictions["gain_lo_model"] < 10
    assert 33 < predictions["gain_mid_model"] < 100 / 3
    assert predictions["beta_lo"] > predictions["beta_mid"] > predictions["beta_hi"]
    assert predictions["hd3_lo_db"] < predictions["hd3_hi_db"]


def test_ripple_predictions_by_hand():
    values = defaults()
    values.update(cint_ff=1600, c_miller_ff=5800, csens_ff=460, gm4_us=3.3, a0=1e12, gbw_mhz=6, f_chop_khz=200,
                  cin_ff=3000, cfb_ff=30, cp_ff=0, cfb_lo_ff=300, cp_lo_ff=0, vos_chopped_mv=1,
                  vos_integrator_mv=0.5, rrl_run_hi_us=27.5, rrl_run_lo_us=100)
    predictions = model.predict(values)
    tau = 1600 * 5800 / (460 * 3.3) * 1e-3
    # beta 1/101 and 1/11: x = 0.29703 and 2.7273 at 200 kHz
    slow_hi = (math.pi * 0.29703 / 2) / math.tanh(math.pi * 0.29703 / 2)
    slow_lo = (math.pi * 2.7273 / 2) / math.tanh(math.pi * 2.7273 / 2)
    assert predictions["tau_rrl_hi_us"] == pytest.approx(tau * slow_hi, rel=1e-4)
    assert predictions["tau_rrl_lo_us"] == pytest.approx(tau * slow_lo, rel=1e-4)
    assert predictions["rrl_slowdown_lo"] == pytest.approx(slow_lo / slow_hi, rel=1e-4)
    assert predictions["ripple_off_mvpp"] == pytest.approx(94.248, rel=1e-4)
    assert predictions["ripple_floor_mvpp"] == pytest.approx(0.81057, rel=1e-4)
    flat_lo = 1 / math.sqrt(1 + 2.7273 ** 2)
    decay = math.exp(-100 / (tau * slow_lo))
    expected = math.hypot(0.81057 * 94.248 * flat_lo * decay, 0.81057 * slow_lo * flat_lo * (1 - decay))
    assert predictions["ripple_on_lo_mvpp"] == pytest.approx(expected, rel=1e-3)
    # a frozen loop leaves the tone of the loop-off triangle, which the main loop hardly touches in the high range
    frozen = model.predict({**values, "rrl_run_hi_us": 0})
    assert frozen["ripple_on_hi_mvpp"] == pytest.approx(0.81057 * 94.248 / math.sqrt(1 + 0.29703 ** 2), rel=1e-3)


def test_defaults_give_the_loop_of_the_design():
    predictions = model.predict(defaults())
    assert 6 < predictions["tau_rrl_hi_us"] < 7
    assert predictions["tau_rrl_hi_us"] < predictions["tau_rrl_mid_us"] < predictions["tau_rrl_lo_us"]
    assert predictions["ripple_floor_mvpp"] < predictions["ripple_on_hi_mvpp"] < predictions["ripple_off_mvpp"] / 10


@pytest.mark.parametrize("name", ["gm4_us", "csens_ff", "cint_ff", "c_miller_ff"])
def test_ripple_loop_parts_must_be_physical(name):
    values = defaults()
    values[name] = 0
    with pytest.raises(ModelError):
        model.predict(values)


def test_prediction_needs_every_parameter():
    values = defaults()
    del values["a0"]
    with pytest.raises(ModelError, match="a0"):
        model.predict(values)


def test_two_feedback_units_halve_the_gain():
    values = defaults()
    values["cfb_ff"] *= 2
    assert model.predict(values)["gain_hi_model"] == pytest.approx(model.predict(defaults())["gain_hi_model"] / 2,
                                                                   rel=1e-3)


def test_mid_range_by_hand():
    values = defaults()
    values.update(cin_ff=3000, cfb_mid_ff=90, cp_mid_ff=0, a0=1e12, e_s_pct=0.6)
    predictions = model.predict(values)
    assert predictions["beta_mid"] == pytest.approx(90 / 3090)
    assert predictions["gain_mid_model"] == pytest.approx(100 / 3 * (1 - 0.006), rel=1e-9)
    # the bridge takes the same share of the gain in both ranges
    lossless = model.predict({**values, "e_s_pct": 0})
    for name in ("gain_hi_model", "gain_mid_model"):
        assert predictions[name] / lossless[name] == pytest.approx(1 - 0.006)


@pytest.mark.parametrize("name, value", [("cfb_mid_ff", 0), ("cfb_mid_ff", -90), ("cp_mid_ff", -1)])
def test_mid_range_capacitors_must_be_physical(name, value):
    values = defaults()
    values[name] = value
    with pytest.raises(ModelError):
        model.predict(values)


def test_parameters_from_json_and_csv():
    for name in ("model_fitted.json", "model_fitted.csv"):
        values = model.read_parameters(str(CASES / name))
        assert values == {"cin_ff": 3000.0, "cfb_ff": 60.0, "a0": 1e6}


@pytest.mark.parametrize("name", ["model_unknown.csv", "model_garbled.csv", "model_short_row.csv", "model_none.csv"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(ModelError):
        model.read_parameters(str(CASES / name))


def test_command_line(capsys):
    # --set wins over the file, which sets cfb_ff = 60
    assert model.main(["--set", "cfb_ff=30", "--params", str(CASES / "model_fitted.json")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert float(printed["gain_ideal_hi"]) == pytest.approx(100)
    assert model.main(["--set", "cfb_ff=sixty"]) == 1
    assert model.main(["--set", "cfb_mid_ff=29.88", "--set", "cp_mid_ff=766.5"]) == 0
    mid = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert float(mid["gain_mid_model"]) == pytest.approx(float(mid["gain_hi_model"]), rel=1e-5)
    assert model.main(["--set", "cfb=30"]) == 1
    assert math.isfinite(float(printed["dr_db"]))


def test_gain_from_block_runs_alone():
    values = defaults()
    values.update(r_on_ohm=500, r_leg_ohm=2500, cin_ff=3000, f_chop_khz=200, e_s_pct=0.6)
    predictions = model.predict(values)
    # 4 x 200 kHz x 500 Ohm x 3 pF = 0.12 %, and with the 2.5 kOhm leg 4 x 200 kHz x 3 kOhm x 3 pF = 0.72 %
    assert predictions["e_on_pct"] == pytest.approx(0.12)
    assert predictions["gain_hi_blocks"] == pytest.approx(predictions["gain_hi_model"] / (1 - 0.006) * (1 - 0.0072))
