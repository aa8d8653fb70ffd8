import math

import numpy as np
import pytest

from pocketbridgeamp import benches, model_bench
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


def test_gain_deck_holds_what_the_gain_measure_reads(tmp_path):
    # The model's gain runs are measured by the gain bench's own figures_gain.
    deck = model_bench.fill("gain.sp", {"HEADER": "h.spice", "NETLIST": "c.spice", "TOP": "t.spice", "LEG": "2500"})
    (tmp_path / "run.sp").write_text(deck)
    values = benches.deck_parameters(str(tmp_path))
    assert benches.need(values, "period", "step", "t_flip", "t_end", "average") == pytest.approx(
        [5e-6, 10e-3, 95e-6, 145e-6, 6])
    assert "wrdata out.txt v(outp) v(outn) v(xdut.settle) v(vdd)" in deck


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
