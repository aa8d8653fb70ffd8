import math
from pathlib import Path

import numpy as np
import pytest

from pocketbridgeamp import benches, model, model_bench
from pocketbridgeamp.measure import MeasureError

OMEGA = 2 * math.pi * 10e3


def drive(cin, cfb, cp, conductance, va, vf, vx):
    current = 1j * OMEGA * (cin * (va - vx) + cfb * (vf - vx) - cp * vx) - conductance * vx
    return current, va, vf, vx


def test_capacitances_from_three_drives():
    cin, cfb, cp = 3e-12, 30e-15, 770e-15
    drives = [drive(cin, cfb, cp, 4e-10, 1.0, 1e-4, 1e-9j),
              drive(cin, cfb, cp, 4e-10, 2e-5, 1.0 - 0.01j, 1e-9j),
              drive(cin, cfb, cp, 4e-10, 3e-4j, 1e-5, 1.0)]
    found = model_bench.capacitances(drives, OMEGA)
    assert found == pytest.approx((cin, cfb, cp), rel=1e-6)
    # Cin and Cfb in the other order
    swapped = [drive(cfb, cin, cp, 4e-10, *voltages[1:]) for voltages in drives]
    assert model_bench.capacitances(swapped, OMEGA) == pytest.approx((cfb, cin, cp), rel=1e-6)


def test_capacitances_need_separate_drives():
    same = drive(3e-12, 30e-15, 770e-15, 0, 1.0, 0.0, 0.0)
    with pytest.raises(MeasureError):
        model_bench.capacitances([same, same, same], OMEGA)


def test_capacitances_refuse_a_negative_result():
    drives = [drive(3e-12, -30e-15, 770e-15, 0, 1.0, 1e-4, 1e-9j),
              drive(3e-12, -30e-15, 770e-15, 0, 2e-5, 1.0, 1e-9j),
              drive(3e-12, -30e-15, 770e-15, 0, 3e-4j, 1e-5, 1.0)]
    with pytest.raises(MeasureError):
        model_bench.capacitances(drives, OMEGA)


def write_caps(folder, instances):
    """caps_bridge/feedback/input.txt as blocks_ac writes them, from (Cin, Cfb, Cp, G) of each held instance."""
    frequency = np.array([8e3, 9e3, 10e3, 11e3, 12e3])
    omega = 2 * math.pi * frequency
    voltages = {"bridge": (1.0, 1e-4, 1e-9j), "feedback": (2e-5, 1.0 - 0.01j, 1e-9j), "input": (3e-4j, 1e-5, 1.0)}
    for name, (va, vf, vx) in voltages.items():
        columns = []
        for cin, cfb, cp, conductance in instances:
            current = 1j * omega * (cin * (va - vx) + cfb * (vf - vx) - cp * vx) - conductance * vx
            for value in (current, va, vf, vx):
                value = np.broadcast_to(value, frequency.shape)
                columns += [frequency, np.real(value), frequency, np.imag(value)]
        np.savetxt(folder / f"caps_{name}.txt", np.column_stack(columns))


def test_caps_of_the_three_held_instances(tmp_path):
    high = (3e-12, 30e-15, 770e-15, 4e-10)
    low = (3e-12, 300e-15, 500e-15, 4e-10)
    mid = (3e-12, 90e-15, 710e-15, 4e-10)
    write_caps(tmp_path, [high, low, mid])
    drives = model_bench.caps_at(tmp_path, 10e3)
    assert len(drives) == 3
    for found, expected in zip(drives, (high, low, mid)):
        assert model_bench.capacitances(found, OMEGA) == pytest.approx(expected[:3], rel=1e-6)


def test_caps_refuse_the_two_range_files(tmp_path):
    write_caps(tmp_path, [(3e-12, 30e-15, 770e-15, 0), (3e-12, 300e-15, 500e-15, 0)])
    with pytest.raises(MeasureError, match="expected 48 fields"):
        model_bench.caps_at(tmp_path, 10e3)


def test_blocks_deck_writes_what_caps_at_reads():
    deck = model_bench.fill("blocks_ac.sp", {"HEADER": "h.spice", "NETLIST": "c.spice"}).splitlines()
    for drive in ("bridge", "feedback", "input"):
        written = [line.split()[2:] for line in deck if line.startswith(f"wrdata caps_{drive}.txt ")]
        assert len(written) == 1 and len(written[0]) == 2 * 12
    # the mid range has both range gates off, and its xp/xn count in the operating-point check
    assert any(line.startswith("Xcap4 ap4 an4 xp4 xn4 fp4 fn4 off off ") for line in deck)
    assert "foreach node xp1 xn1 xp2 xn2 xp3 xn3 xp4 xn4" in deck


def test_core_gain_of_one_pole():
    frequency = np.logspace(-2, 7, 181)
    gain = 1e5 / (1 + 1j * frequency / 10)
    a0, gbw = model_bench.core_gain(frequency, gain, 100e3)
    assert a0 == pytest.approx(1e5, rel=1e-4)
    assert gbw == pytest.approx(1e6, rel=1e-3)
    with pytest.raises(MeasureError):
        model_bench.core_gain(frequency, 1e5 / (1 + 1j * frequency / 0.01), 100e3)


def test_third_harmonic_of_a_known_tone():
    time = np.linspace(0, 4e-3, 40001)
    phase = 2 * math.pi * 2e3 * time
    level, amplitude = model_bench.harmonic_db(time, 0.8 * np.sin(phase) + 0.008 * np.sin(3 * phase), 1e-3, 3,
                                               2e3, 3)
    assert level == pytest.approx(-40, abs=0.01)
    assert amplitude == pytest.approx(0.8, rel=1e-4)
    second, _ = model_bench.harmonic_db(time, 0.8 * np.sin(phase) + 0.016 * np.sin(2 * phase), 1e-3, 3, 2e3, 3)
    assert second < -200
    with pytest.raises(MeasureError):
        model_bench.harmonic_db(time, np.sin(phase), 2e-3, 6, 2e3, 3)


def test_echoed_figures():
    text = "Note: x\nxp_vcmi_mv = 2.1\nvn_nv = 25.09\n"
    assert model_bench.echoed(text, "vn_nv", "noise") == pytest.approx(25.09)
    for bad in ("", "vn_nv = 1\nvn_nv = 2\n", "vn_nv = nan\n", "vn_nv = abc\n"):
        with pytest.raises(MeasureError):
            model_bench.echoed(bad, "vn_nv", "noise")


def test_ngspice_failures_in_the_log():
    for text in ("Error: no such vector out\n", "doAnalyses: TRAN:  Timestep too small\n",
                 "run simulation(s) aborted\n"):
        assert model_bench.FAILED.search(text)
    assert not model_bench.FAILED.search("Warning: Dynamic gmin stepping failed\nNo. of Data Rows : 10\n")


def test_fill_leaves_no_placeholder():
    text = model_bench.fill("noise.sp", {"HEADER": "h.spice", "NETLIST": "c.spice", "RANGE_LEVEL": 0})
    assert "@" not in text and "{vdd*0}" in text
    with pytest.raises(MeasureError, match="RANGE_LEVEL"):
        model_bench.fill("noise.sp", {"HEADER": "h.spice", "NETLIST": "c.spice"})


@pytest.mark.parametrize("levels, step, pins", [(model_bench.HIGH, 10e-3, [1, 0]), (model_bench.MID, 30e-3, [0, 1])])
def test_gain_deck_holds_what_the_gain_measure_reads(tmp_path, levels, step, pins):
    # The model's gain runs are measured by the gain bench's own figures_gain.
    deck = model_bench.fill("gain.sp", {"HEADER": "h.spice", "NETLIST": "c.spice", "TOP": "t.spice", "GATES": "g.sp", "LEG": "2500",
                                        **levels})
    (tmp_path / "run.sp").write_text(deck)
    values = benches.deck_parameters(str(tmp_path))
    assert benches.need(values, "period", "step", "t_flip", "t_end", "average") == pytest.approx(
        [5e-6, step, 95e-6, 145e-6, 6])
    assert benches.need(values, "range_level", "mid_level") == pins
    assert "wrdata out.txt v(outp) v(outn) v(xdut.settle) v(vdd)" in deck
    with pytest.raises(MeasureError, match="MID_LEVEL"):
        model_bench.fill("gain.sp", {"HEADER": "h.spice", "NETLIST": "c.spice", "TOP": "t.spice", "GATES": "g.sp", "LEG": "2500",
                                     "RANGE_LEVEL": 1, "STEP": "10m"})


def test_mid_gain_run_swings_as_far_as_the_high_one(tmp_path):
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice"}
    _, folders = model_bench.prepare(tmp_path, env)
    high, mid = (benches.deck_parameters(str(folders[name])) for name in ("gain_bridge", "gain_mid"))
    assert mid["step"] * 100 / 3 == pytest.approx(high["step"] * 100)
    assert mid["leg"] == high["leg"] == 2500


def test_chopper_resistance_from_the_drops(tmp_path):
    # 2 x 2.5 kOhm legs drop 5 mV where the gates drop 0.6 mV: 300 Ohm a gate
    frequency = np.array([8e3, 9e3, 10e3, 11e3, 12e3])
    rows = np.column_stack([frequency, np.full(5, 5e-3), frequency, np.full(5, 1e-5),
                            frequency, np.full(5, 0.6e-3), frequency, np.full(5, 1.2e-6)])
    np.savetxt(tmp_path / "chopper.txt", rows)
    assert model_bench.chopper_resistance(tmp_path, 10e3, 2500) == pytest.approx(300, rel=1e-3)
    # a drop in quadrature is a capacitance, not a gate
    rows[:, 5] = 0.0
    rows[:, 7] = 0.6e-3
    np.savetxt(tmp_path / "chopper.txt", rows)
    with pytest.raises(MeasureError):
        model_bench.chopper_resistance(tmp_path, 10e3, 2500)


def test_report_puts_the_mid_range_beside_its_run(capsys):
    parameters = {name: value for name, (value, _) in model.PARAMETERS.items()}
    predictions = model.predict(parameters)
    figures = {"gain_hi_transistors": 99.3, "gain_mid_transistors": 33.12, "beta_hi_loop": 0.0079, "t_hi_6k": 8.0}
    model_bench.report(parameters, predictions, figures, {"gain_mid": 82.5}, "tt")
    printed = capsys.readouterr().out
    beside = [line.split() for line in printed.splitlines() if "mid-range gain" in line]
    assert len(beside) == 1
    assert float(beside[0][-2]) == pytest.approx(predictions["gain_mid_model"], rel=1e-4)
    assert float(beside[0][-1]) == pytest.approx(33.12)
    for name in ("cfb_mid_ff", "cp_mid_ff", "gain_mid_model", "gain_mid_transistors"):
        assert f"\n{name} = " in printed


# ripple-reduction loop

FREQUENCY = np.array([8e3, 9e3, 10e3, 11e3, 12e3])


def write_complex(path, columns):
    rows = []
    for value in columns:
        value = np.broadcast_to(value, FREQUENCY.shape)
        rows += [FREQUENCY, np.real(value), FREQUENCY, np.imag(value)]
    np.savetxt(path, np.column_stack(rows))


def write_rrl(folder, c_miller=5.8e-12, csens=0.46e-12, cint=1.6e-12):
    """rrl.txt as blocks_ac writes it: the lone integrator's input current, drive and output, then the Miller pair."""
    omega = 2 * math.pi * FREQUENCY
    drive = 1.0
    current = 1j * omega * csens * drive
    output = -current / (1j * omega * cint)
    write_complex(folder / "rrl.txt", [current, drive, output, 1j * omega * c_miller * 1.0, 1.0])


def write_gm4(folder, gm4=3.3e-6, c_miller=5.8e-12, a0=1e6, gbw=6e6, leak=1e-5):
    """gm4.txt and loop.txt: the held core driven on vrp/vrn, with a little reaching xp/xn."""
    omega = 2 * math.pi * FREQUENCY
    core = a0 / (1 + 1j * FREQUENCY * a0 / gbw)
    drive = 1e-3
    inputs = leak * drive * (1 + 1j)
    output = gm4 / (1j * omega * c_miller) * drive - core * inputs
    write_complex(folder / "gm4.txt", [output, inputs, drive])
    # loop.txt holds -vout / vx, with vout = -A vx
    write_complex(folder / "loop.txt", [core, 0.5 * core, 0.01])


def test_rrl_capacitances(tmp_path):
    write_rrl(tmp_path)
    assert model_bench.rrl_capacitances(tmp_path, 10e3) == pytest.approx((5.8e-12, 0.46e-12, 1.6e-12), rel=1e-6)
    # Csens and Cint the other way round
    write_rrl(tmp_path, csens=1.6e-12, cint=0.46e-12)
    assert model_bench.rrl_capacitances(tmp_path, 10e3) == pytest.approx((5.8e-12, 1.6e-12, 0.46e-12), rel=1e-6)


def test_rrl_capacitances_refuse_a_follower(tmp_path):
    # an integrator that does not invert gives a negative Cint
    write_rrl(tmp_path, cint=-1.6e-12)
    with pytest.raises(MeasureError, match="Cint"):
        model_bench.rrl_capacitances(tmp_path, 10e3)


def test_rrl_capacitances_need_their_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model_bench.rrl_capacitances(tmp_path, 10e3)
    write_rrl(tmp_path)
    with pytest.raises(MeasureError, match="no point at 20000"):
        model_bench.rrl_capacitances(tmp_path, 20e3)
    lines = (tmp_path / "rrl.txt").read_text().splitlines()
    (tmp_path / "rrl.txt").write_text("\n".join(line.rsplit(" ", 4)[0] for line in lines) + "\n")
    with pytest.raises(MeasureError, match="expected 20 fields"):
        model_bench.rrl_capacitances(tmp_path, 10e3)
    lines[2] = lines[2].replace(lines[2].split()[1], "nan(ind)")
    (tmp_path / "rrl.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model_bench.rrl_capacitances(tmp_path, 10e3)


def test_gm4_from_the_held_core(tmp_path):
    write_gm4(tmp_path)
    frequency, (gain, _, _) = model_bench.complex_columns(tmp_path / "loop.txt", 3)
    assert model_bench.injection_gm(tmp_path, 10e3, frequency, gain, 5.8e-12) == pytest.approx(3.3e-6, rel=1e-6)
    # gm4 scales with the Miller capacitance it is read against
    assert model_bench.injection_gm(tmp_path, 10e3, frequency, gain, 11.6e-12) == pytest.approx(6.6e-6, rel=1e-6)
    # without the correction for what reaches xp/xn, a leak of 1e-4 of the drive reads 0.66 % low
    write_gm4(tmp_path, leak=1e-4)
    assert model_bench.injection_gm(tmp_path, 10e3, frequency, gain, 5.8e-12) == pytest.approx(3.3e-6, rel=1e-6)
    leaky = model_bench.injection_gm(tmp_path, 10e3, frequency, 0 * gain, 5.8e-12)
    assert leaky / 3.3e-6 - 1 == pytest.approx(-0.0066, abs=0.001)


def test_gm4_of_the_wrong_sign_fails(tmp_path):
    write_gm4(tmp_path, gm4=-3.3e-6)
    frequency, (gain, _, _) = model_bench.complex_columns(tmp_path / "loop.txt", 3)
    with pytest.raises(MeasureError, match="Gm4"):
        model_bench.injection_gm(tmp_path, 10e3, frequency, gain, 5.8e-12)
    (tmp_path / "gm4.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        model_bench.injection_gm(tmp_path, 10e3, frequency, gain, 5.8e-12)


def test_blocks_deck_writes_what_the_ripple_fit_reads():
    deck = model_bench.fill("blocks_ac.sp", {"HEADER": "h.spice", "NETLIST": "c.spice"}).splitlines()
    for name, count in (("rrl.txt", 5), ("gm4.txt", 3)):
        written = [line.split()[2:] for line in deck if line.startswith(f"wrdata {name} ")]
        assert len(written) == 1 and len(written[0]) == 2 * count
    # every loop on a core stays frozen and cleared; only the lone one, which senses no core, integrates
    loops = [line.split() for line in deck if line.startswith("Xrrl")]
    outputs = {line.split()[3] for line in deck if line.startswith("Xcore")}
    assert len(loops) == len(outputs) + 1
    for fields in loops:
        assert fields[7:9] == (["hold", "hold"] if fields[1] in outputs else ["off", "off"]), fields[0]


def test_miller_pair_matches_the_core():
    ota = (Path(model_bench.ROOT) / "ip" / "ccia_ota.spice").read_text().splitlines()
    core = sorted(line.split()[4:6] for line in ota if line.startswith("XCca"))
    deck = model_bench.fill("blocks_ac.sp", {"HEADER": "h.spice", "NETLIST": "c.spice"}).splitlines()
    pair = sorted(line.split()[4:6] for line in deck if line.startswith("XCm"))
    assert pair and pair == core


def test_report_prints_the_ripple_loop(capsys):
    parameters = {name: value for name, (value, _) in model.PARAMETERS.items()}
    predictions = model.predict(parameters)
    figures = {"gain_hi_transistors": 99.3, "gain_mid_transistors": 33.12, "beta_hi_loop": 0.0079, "t_hi_6k": 8.0}
    model_bench.report(parameters, predictions, figures, {"blocks_ac": 33.0}, "tt")
    printed = capsys.readouterr().out
    for name in ("gm4_us", "csens_ff", "cint_ff", "c_miller_ff", "tau_rrl_hi_us", "tau_rrl_mid_us", "tau_rrl_lo_us",
                 "ripple_off_mvpp", "ripple_on_hi_mvpp", "ripple_on_lo_mvpp", "ripple_floor_mvpp"):
        assert f"\n{name} = " in printed
    low = [line.split() for line in printed.splitlines() if line.startswith("#") and "low range against high" in line]
    assert len(low) == 1 and float(low[0][-1]) == pytest.approx(predictions["rrl_slowdown_lo"], rel=1e-4)
