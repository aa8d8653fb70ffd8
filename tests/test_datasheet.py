import argparse
import hashlib
import json
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from pocketbridgeamp import datasheet
from pocketbridgeamp.measure import MeasureError
from pocketbridgeamp.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = "signoff/pocketbridgeamp.toml"


@pytest.fixture(scope="module")
def config():
    return datasheet.load_config(CONFIG)


def values(name):
    return datasheet.read_values(CASES / name)


# min, typ and max over the corners

def test_min_and_max_follow_the_values_in_both_orders(config):
    corners, rows = config
    first = datasheet.characterise("gain_hi", rows["gain_hi"], values("datasheet_order_a.csv"), corners)
    second = datasheet.characterise("gain_hi", rows["gain_hi"], values("datasheet_order_b.csv"), corners)
    assert first["min"] == (99.1, "ss_cold") and first["max"] == (99.5, "ff_hot")
    assert second["min"] == (99.1, "ff_hot") and second["max"] == (99.5, "ss_cold")
    assert first["typ"] == second["typ"] == (99.3, "tt")


def test_a_row_at_typical_only_has_no_spread(config):
    corners, rows = config
    entry = datasheet.characterise("power", rows["power"], values("datasheet_values.csv"), corners)
    assert entry["typ"] == (142.331, "tt")
    assert "min" not in entry and "max" not in entry


def test_offset_bounds_and_their_mean(config):
    corners, rows = config
    entry = datasheet.characterise("offset_hi", rows["offset_hi"], values("datasheet_values.csv"), corners)
    assert entry["min"][0] == pytest.approx(-24.6115, abs=1e-3)
    assert entry["max"][0] == pytest.approx(29.4046, abs=1e-3)
    assert entry["typ"][0] == pytest.approx(2.3966, abs=1e-3)


def test_a_row_at_one_other_corner_sits_under_its_limit(config):
    corners, rows = config
    entry = datasheet.characterise("thd_mid", rows["thd_mid"], values("datasheet_values.csv"), corners)
    assert entry == {"max": (-79.0646, "ss_cold"), "samples": False}


def test_a_missing_row_fails(config):
    corners, rows = config
    with pytest.raises(DatasheetError, match="thd_lo"):
        datasheet.electrical_table(rows, values("datasheet_missing_row.csv"), corners, labels())


def test_a_missing_corner_fails(config):
    corners, rows = config
    with pytest.raises(DatasheetError, match="ff_hot"):
        datasheet.characterise("gain_hi", rows["gain_hi"], values("datasheet_missing_corner.csv"), corners)


def test_a_garbled_value_fails():
    with pytest.raises(DatasheetError, match="9.93x16"):
        values("datasheet_garbled.csv")


def test_a_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ngain_hi,99\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)


def test_a_row_on_every_sample_spans_its_samples(config):
    corners, rows = config
    entry = datasheet.characterise("ripple_rrl", rows["ripple_rrl"], values("datasheet_values.csv"), corners)
    assert entry["min"] == (0.77, "tt") and entry["max"] == (6.02, "tt")
    assert entry["typ"][0] == pytest.approx(2.856)
    assert entry["samples"] == "every"


def test_a_row_on_every_sample_fails_short_of_samples(config, tmp_path):
    corners, rows = config
    path = tmp_path / "values.csv"
    text = (CASES / "datasheet_values.csv").read_text()
    path.write_text("\n".join(line for line in text.splitlines() if line != "rrl_restart,tt sample 2,2.6,mVppd,schematic"))
    with pytest.raises(DatasheetError, match="expected 2 samples"):
        datasheet.characterise("rrl_restart", rows["rrl_restart"], datasheet.read_values(path), corners)


def test_a_wrong_unit_fails(config, tmp_path):
    corners, rows = config
    path = tmp_path / "values.csv"
    path.write_text((CASES / "datasheet_order_a.csv").read_text().replace("V/V", "dB"))
    with pytest.raises(DatasheetError, match="unit"):
        datasheet.characterise("gain_hi", rows["gain_hi"], datasheet.read_values(path), corners)


# the electrical table

BENCHES = ("gain_hi", "gain_mid", "gain_lo", "top", "noise_hi", "thd_hi", "thd_mid", "thd_lo", "offset",
           "ripple_lo", "rrl_restart", "stability")


def labels():
    return {bench: "extracted core" for bench in BENCHES}


def table_rows(text):
    rows = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = cells
    return rows


def test_limit_column_matches_the_limits_file(config):
    corners, rows = config
    text = datasheet.electrical_table(rows, values("datasheet_values.csv"), corners, labels())
    printed = table_rows(text)
    with open(ROOT / "signoff" / "pocketbridgeamp.limits.toml", "rb") as handle:
        locked = {row["name"]: row for row in datasheet.tomllib.load(handle)["spec"]}
    checked = 0
    for name, parameter, _ in datasheet.ELECTRICAL:
        limit = printed[parameter][6]
        if name in locked:
            low, high = locked[name].get("min"), locked[name].get("max")
            numbers = [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?", limit)]
            assert numbers == [x for x in (low, high) if x is not None]
            assert ("at most" in limit) == (low is None) and ("at least" in limit) == (high is None)
            checked += 1
        else:
            assert limit.endswith("(design's own row)")
    assert checked >= 10


def test_table_cells_name_their_corners(config):
    corners, rows = config
    printed = table_rows(datasheet.electrical_table(rows, values("datasheet_values.csv"), corners, labels()))
    gain = printed["Gain, high range"]
    assert gain[2:5] == ["99.08 (ss_cold)", "99.29", "99.29 (tt)"]
    assert printed["THD, low range"][4] == "-66.75 (ss_cold)"
    assert printed["THD, mid range"][2:5] == ["", "", "-79.06 (ss_cold)"]
    assert printed["Supply power"][2:5] == ["", "142.3", ""]
    assert printed["Start-up time"][2:5] == ["30 (every corner)", "30", "30 (every corner)"]
    tone = printed["Output ripple, 200 kHz tone, high range"]
    assert tone[2:5] == ["0.77", "2.856", "6.02"]
    assert "30 mismatch samples at tt" in tone[1] and "least and the greatest sample" in tone[1]
    assert tone[6] == "at most 10 (design's own row)"
    assert printed["Output ripple, 200 kHz tone after range changes"][2:5] == ["2.6", "3.25", "3.9"]
    assert "3 sigma about it" in printed["Residual input offset"][1]


# provenance

def test_netlist_label_reads_the_cells(tmp_path):
    extracted = tmp_path / "tt"
    extracted.mkdir()
    (extracted / "cells.spice").write_text("* The cells of bench x\n* ccia_core, extracted by Magic\n.subckt ccia_core a\n")
    plain = tmp_path / "ss_cold"
    plain.mkdir()
    (plain / "cells.spice").write_text("* The cells of bench x\n* ccia_core\n.subckt ccia_core a\n")
    assert datasheet.netlist_label(extracted) == "extracted core"
    assert datasheet.netlist_label(plain) == "schematic"
    (extracted / "cells.spice").write_text("* ccia_chopper, extracted by Magic\n* ccia_capnet, extracted by Magic\n"
                                          "* ccia_core, extracted by Magic\n* ccia_bias\n")
    assert datasheet.netlist_label(extracted) == "extracted core, capacitor network and chopper"
    with pytest.raises(DatasheetError, match="cells.spice"):
        datasheet.netlist_label(tmp_path)


def test_a_run_on_other_inputs_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n")
    report = {"inputs": {"bench.sp": hashlib.sha256(b"title\n").hexdigest()}}
    run = tmp_path / "run"
    run.mkdir()
    (run / "report.json").write_text(json.dumps(report))
    datasheet.signoff_commit(run, tmp_path)
    deck.write_text("changed\n")
    datasheet.signoff_commit.cache_clear()
    with pytest.raises(DatasheetError, match="bench.sp"):
        datasheet.signoff_commit(run, tmp_path)


# model

def model_run(tmp_path, log):
    for corner in ("tt", "ss_cold", "ff_hot"):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / log, folder / "command.log")
        (folder / "cells.spice").write_text("* ccia_core, extracted by Magic\n")
    return tmp_path


def test_model_figures_are_read_at_every_corner(config, tmp_path):
    corners, _ = config
    figures = datasheet.model_figures(model_run(tmp_path, "datasheet_model.log"), corners)
    assert figures["ff_hot"]["a0"] == 726283
    assert figures["tt"]["gain_hi_model"] == pytest.approx(99.3778, abs=1e-4)


def test_model_section_says_when_the_model_is_absent(config, tmp_path):
    corners, rows = config
    assert "not filled" in datasheet.model_section(tmp_path, corners, rows)


def test_model_section_puts_the_limits_beside_the_figures(config, tmp_path):
    corners, rows = config
    text = datasheet.model_section(model_run(tmp_path, "datasheet_model.log"), corners, rows)
    printed = {re.search(r"\((\w+)\)$", cells[0]).group(1): cells
               for cells in table_rows(text.split("\n\n")[1]).values()}
    assert printed["gain_agree_pct"][1:] == ["0.07476", "0.07476", "0.07476", "%", "at most 0.5"]
    assert printed["dr_db"][1:] == ["94.13", "94.13", "94.13", "dB", "at least 88"]
    assert printed["a0"][-1] == ""


def test_a_model_without_a_shown_figure_fails(config, tmp_path):
    corners, rows = config
    run = model_run(tmp_path, "datasheet_model.log")
    log = run / "spec" / "model" / "ff_hot" / "command.log"
    log.write_text(re.sub(r"^tau_rrl_lo_us = .*\n", "", log.read_text(), flags=re.M))
    with pytest.raises(DatasheetError, match="tau_rrl_lo_us at ff_hot"):
        datasheet.model_section(run, corners, rows)


def test_a_garbled_model_figure_fails(config, tmp_path):
    corners, _ = config
    with pytest.raises(DatasheetError, match="7.26e5x"):
        datasheet.model_figures(model_run(tmp_path, "datasheet_model_garbled.log"), corners)


def test_a_model_off_the_printed_equation_fails(config, tmp_path):
    corners, _ = config
    with pytest.raises(DatasheetError, match="equation"):
        datasheet.model_figures(model_run(tmp_path, "datasheet_model_other_equation.log"), corners)


def test_a_model_at_one_corner_only_fails(config, tmp_path):
    corners, _ = config
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_model.log", folder / "command.log")
    with pytest.raises(DatasheetError, match="tt only"):
        datasheet.model_figures(tmp_path, corners)


# template and pins

def test_an_unknown_template_field_fails():
    with pytest.raises(DatasheetError, match="nowhere"):
        datasheet.fill("{{nowhere}}", {})
    with pytest.raises(DatasheetError, match="spare"):
        datasheet.fill("text", {"spare": 1})


def test_pins_follow_the_netlist(tmp_path):
    text = datasheet.pin_table(ROOT / "ip" / "pocketbridgeamp.spice")
    assert [row[0] for row in table_rows(text).values()][:4] == ["inp", "inn", "outp", "outn"]
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt pocketbridgeamp inp inn outp outn clk range mid rrl rst_n ibias vdd vss test\n.ends\n")
    with pytest.raises(DatasheetError, match="ports"):
        datasheet.pin_table(netlist)
    netlist.write_text(".subckt pocketbridgeamp inp inn outp outn clk range mid rrl rst_n ibias vdd vss\n.ends\n")
    assert "| rrl | input | static; 1 runs the ripple-reduction loop" in datasheet.pin_table(netlist)


# gain against frequency

def tone_run(tmp_path, settle_until):
    period, base, start = 5e-6, 2e3, 65e-6
    (tmp_path / "run.sp").write_text(f".param period=5u f0=2k t_window=65u\n.param vdd=1.8\n")
    time = np.arange(0, start + 1 / base + 1e-6, 20e-9)
    bridge = 1e-3 * (np.sin(2 * math.pi * base * time) + np.sin(2 * math.pi * 20 * base * time + 1.0))
    lagging = 1e-3 * 0.5 * np.sin(2 * math.pi * 20 * base * time + 1.0 - math.pi / 2)
    ripple = 0.05 * np.sign(np.sin(2 * math.pi * (time + 7e-9) / period))
    output = 100 * 1e-3 * np.sin(2 * math.pi * base * time) + 100 * lagging + ripple + 1e-3 * time / time[-1]
    settle = np.where(time < settle_until, 1.8, 0.0)
    columns = np.stack([time, output / 2, time, -output / 2, time, settle, time, np.full_like(time, 1.8)], axis=1)
    np.savetxt(tmp_path / "out.txt", columns)
    np.savetxt(tmp_path / "bridge.txt", np.stack([time, bridge], axis=1))
    return tmp_path


def test_tone_gains_of_a_known_response(tmp_path):
    frequency, gain = datasheet.tone_gains(tone_run(tmp_path, 40e-6))
    assert list(frequency) == [2e3, 40e3]
    assert abs(gain[0]) == pytest.approx(100, rel=1e-3)
    assert abs(gain[1]) == pytest.approx(50, rel=1e-3)
    assert np.degrees(np.angle(gain[1])) == pytest.approx(-90, abs=0.5)


def test_tone_gains_fail_while_settle_is_high(tmp_path):
    with pytest.raises(MeasureError, match="settle is high"):
        datasheet.tone_gains(tone_run(tmp_path, 70e-6))


def test_corner_frequency_interpolates_in_log_frequency():
    frequency = np.array([2e3, 4e3, 10e3, 20e3])
    assert datasheet.corner_frequency(frequency, np.array([100, 99, 80, 60])) == pytest.approx(13.43e3, rel=1e-3)
    assert datasheet.corner_frequency(frequency, np.array([10, 10, 10, 9.9])) is None


def test_curves_simulate_what_the_signoff_does(tmp_path):
    datasheet.same_setup(datasheet.CURVE_CONFIG, CONFIG)
    changed = tmp_path / "curves.toml"
    changed.write_text((ROOT / datasheet.CURVE_CONFIG).read_text().replace("reltol=1e-4", "reltol=1e-3"))
    with pytest.raises(DatasheetError, match="spice"):
        datasheet.same_setup(changed, CONFIG)


def test_a_curve_run_older_than_its_deck_fails(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n")
    os.utime(run / "run.log", (deck.stat().st_mtime - 10, deck.stat().st_mtime - 10))
    with pytest.raises(DatasheetError, match="deck.sp"):
        datasheet.curve_commit(run, ["deck.sp"], tmp_path)


# ripple with the loop running and held

def offset_run(run, tones, raws, level):
    """Offset samples as signoff sim leaves them. With level 0 the folders carry the --at change too."""
    name = "tt_sample_{}" if level == 1 else "tt_rrl_level_0.0_sample_{}"
    for sample, (tone, raw) in enumerate(zip(tones, raws), 1):
        folder = run / "spec" / "offset" / name.format(sample)
        folder.mkdir(parents=True)
        deck = ".param period=5u t_end=115u average=8 gain_nominal=100 rrl_level=1\n.param vdd=1.8\n"
        (folder / "run.sp").write_text(deck + (".param rrl_level=0.0\n" if level == 0 else ""))
        (folder / "cells.spice").write_text("* ccia_core, extracted by Magic\n")
        (folder / "post.log").write_text(f"vos_uv = 1.5\ntone_mvpp = {tone}\nripple_raw_mvpp = {raw}\n")
        # newer than every input of the offset bench, as a fresh make ripple-off would be
        (folder / "run.log").write_text("")
        os.utime(folder / "run.log", (2e9, 2e9))
    return run


def ripple_args(tmp_path):
    return argparse.Namespace(run=tmp_path / "on", ripple_off=tmp_path / "off", config=CONFIG, commit="abc1234")


def test_ripple_mean_worst_and_reduction(config, tmp_path):
    _, rows = config
    tones, raws = [2.0, 1.0] + [1.0] * 28, [4.0, 3.0] + [3.0] * 28
    offset_run(tmp_path / "on", tones, raws, 1)
    offset_run(tmp_path / "off", [100 * tone for tone in tones], [50 * raw for raw in raws], 0)
    running, held, _ = datasheet.ripple_runs(ripple_args(tmp_path), rows)
    assert datasheet.spread(running, "tone_mvpp") == (pytest.approx(31 / 30), 2.0, 1)
    assert datasheet.spread(held, "ripple_raw_mvpp") == (pytest.approx(50 * 91 / 30), 200.0, 1)
    assert datasheet.ripple_reduction_db(running, held) == pytest.approx(40.0)
    printed = table_rows(datasheet.ripple_loop_table(running, held, ["run a", "run b"]))
    assert printed["200 kHz tone, worst"][1:] == ["2 (sample 1)", "200 (sample 1)"]
    assert printed["Raw peak to peak, mean"][1:] == ["3.033", "151.7"]


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_worst_is_the_largest_in_either_order(config, tmp_path, order):
    _, rows = config
    tones = [0.5 + 0.1 * sample for sample in range(30)][::order]
    offset_run(tmp_path / "on", tones, [1.0] * 30, 1)
    offset_run(tmp_path / "off", [tone * tone * 10 for tone in tones][::-1], [9.0] * 30, 0)
    running, held, _ = datasheet.ripple_runs(ripple_args(tmp_path), rows)
    mean, worst, sample = datasheet.spread(running, "tone_mvpp")
    assert worst == pytest.approx(3.4) and sample == (30 if order == 1 else 1)
    _, worst_held, sample_held = datasheet.spread(held, "tone_mvpp")
    assert worst_held == pytest.approx(115.6) and sample_held == (1 if order == 1 else 30)
    assert datasheet.ripple_reduction_db(running, held) == pytest.approx(20 * math.log10(115.6 / 3.4))


@pytest.mark.parametrize("text, message", [
    (None, "post.log: no such file"),
    ("tone_mvpp = 1.2x\nripple_raw_mvpp = 3\n", "1.2x"),
    ("tone_mvpp = \n", "is not a number"),
    ("ripple_raw_mvpp = 3\n", "no tone_mvpp"),
])
def test_a_missing_or_garbled_post_log_fails(config, tmp_path, text, message):
    _, rows = config
    offset_run(tmp_path / "on", [1.0] * 30, [2.0] * 30, 1)
    offset_run(tmp_path / "off", [9.0] * 30, [12.0] * 30, 0)
    post = tmp_path / "off" / "spec" / "offset" / "tt_rrl_level_0.0_sample_17" / "post.log"
    if text is None:
        post.unlink()
    else:
        post.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.ripple_runs(ripple_args(tmp_path), rows)


def test_ripple_runs_must_be_the_right_ones(config, tmp_path):
    _, rows = config
    args = ripple_args(tmp_path)
    offset_run(tmp_path / "on", [1.0] * 30, [2.0] * 30, 1)
    with pytest.raises(DatasheetError, match="make ripple-off"):
        datasheet.ripple_runs(args, rows)
    offset_run(tmp_path / "off", [9.0] * 30, [12.0] * 30, 1)
    with pytest.raises(DatasheetError, match="rrl_level = 1, this table needs 0"):
        datasheet.ripple_runs(args, rows)
    shutil.rmtree(tmp_path / "off")
    offset_run(tmp_path / "off", [9.0] * 29, [12.0] * 29, 0)
    with pytest.raises(DatasheetError, match="29 offset samples"):
        datasheet.ripple_runs(args, rows)
    folder = tmp_path / "off" / "spec" / "offset"
    shutil.copytree(folder / "tt_rrl_level_0.0_sample_1", folder / "tt_rrl_level_0.0_sample_31")
    with pytest.raises(DatasheetError, match="same mismatch"):
        datasheet.ripple_runs(args, rows)


def test_ripple_off_older_than_its_bench_fails(config, tmp_path):
    _, rows = config
    offset_run(tmp_path / "on", [1.0] * 30, [2.0] * 30, 1)
    offset_run(tmp_path / "off", [9.0] * 30, [12.0] * 30, 0)
    os.utime(tmp_path / "off" / "spec" / "offset" / "tt_rrl_level_0.0_sample_5" / "run.log", (1e9, 1e9))
    with pytest.raises(DatasheetError, match="run make ripple-off"):
        datasheet.ripple_runs(ripple_args(tmp_path), rows)


def test_ripple_histogram_is_small(config, tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tones = [0.6 + 0.2 * sample for sample in range(30)]
    offset_run(tmp_path / "on", tones, [tone + 1 for tone in tones], 1)
    offset_run(tmp_path / "off", [30 * tone for tone in tones], [30 * tone + 5 for tone in tones], 0)
    fig, title, sources = datasheet.ripple_curve(ripple_args(tmp_path), plt)
    assert {run for _, _, _, run in sources} == {"signoff", "ripple-off"}
    fig.savefig(tmp_path / "ripple.png", dpi=100)
    plt.close(fig)
    assert (tmp_path / "ripple.png").stat().st_size < 60_000


# the whole tables step

def fake_runs(tmp_path, values_case, samples=30):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / values_case, run / "spec" / "values.csv")
    for bench in BENCHES:
        if bench == "offset":
            continue
        for corner in ("tt", "ss_cold", "ff_hot"):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n* ccia_core, extracted by Magic\n")
            if bench == "top":
                (folder / "post.log").write_text("gain = 99.3\npower_uw = 140.5\n")
    tones = [0.1 * sample for sample in range(1, samples + 1)]
    offset_run(run, tones, [0.5 * sample for sample in range(1, samples + 1)], 1)
    offset_run(tmp_path / "off", [100 * tone for tone in range(1, 31)], [120 * tone for tone in range(1, 31)], 0)
    drawn = drawn_runs(tmp_path / "drawn")
    doc = tmp_path / "doc"
    doc.mkdir()
    from PIL import Image
    for name in datasheet.FIGURES:
        Image.new("RGB", (4, 4)).save(doc / f"{name}.png", pnginfo=caption_info(f"caption of {name}"))
    return ["tables", "--run", str(run), "--drawn-runs", str(drawn), "--doc", str(doc), "--commit", "abc1234",
            "--ripple-off", str(tmp_path / "off"), "--out", str(tmp_path / "datasheet.md")]


RATIO_LOG = """ratio_p_hi = 99.86
ratio_n_hi = 99.88
cross_ff_xp_fn_hi = 0.033
ratio_p_mid = 33.285
ratio_n_mid = 33.29
cross_ff_xp_fn_mid = 0.096
ratio_p_lo = 9.9874
ratio_n_lo = 9.9874
cross_ff_xp_fn_lo = 0.313
"""


def drawn_runs(folder, ratio_log=RATIO_LOG):
    for block, area in (("ccia_core", 37444.9), ("ccia_capnet", 21763.2), ("ccia_chopper", 664.9)):
        (folder / block).mkdir(parents=True)
        (folder / block / "report.json").write_text(json.dumps({"figures": {f"{block}.area_um2": area}}))
    for corner in ("tt", "ss_cold", "ff_hot"):
        log = folder / "ccia_capnet" / "spec" / "cap_ratio" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("Circuit: cap_ratio\n" + ratio_log)
    return folder


def caption_info(text):
    from PIL import PngImagePlugin
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", text)
    return info


def test_tables_step_writes_the_datasheet(tmp_path):
    assert datasheet.main(fake_runs(tmp_path, "datasheet_values.csv")) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert text.startswith("<!-- Generated by pocketbridgeamp/datasheet.py")
    assert "| Gain, high range | DC, bridge step, range = 1 | 99.08 (ss_cold) | 99.29 | 99.29 (tt) |" in text
    assert "*caption of bridge_step*" in text and "*caption of ripple_histogram*" in text
    assert "| ccia_core | 37,445 | signoff/ccia_core.toml | abc1234 |" in text and "| ff_hot | 140.5 |" in text
    assert "| ccia_chopper | 665 |" in text
    assert "| tt | 99.86 / 99.88 (-0.130 %) | 0.033 | 33.285 / 33.29 (-0.138 %) | 0.096 | 9.9874 / 9.9874 (-0.126 %) | 0.313 |" in text
    assert "not filled yet" in text
    assert re.search(r"\| rrl = 1, sign-off run, commit abc1234 \| rrl = 0, make ripple-off, commit \w+", text)
    assert "| 200 kHz tone, mean | 1.55 | 1550 |" in text
    assert "| 200 kHz tone, worst | 3 (sample 30) | 3000 (sample 30) |" in text
    assert "| Raw peak to peak, worst | 15 (sample 30) | 3600 (sample 30) |" in text
    assert "lowers the worst tone by 60.0 dB" in text
    assert "| Output ripple, chopper-edge glitches |" in text and "| rrl |" in text
    assert "{{" not in text


def test_tables_step_fails_without_the_ripple_off_run(tmp_path, capsys):
    arguments = fake_runs(tmp_path, "datasheet_values.csv")
    shutil.rmtree(tmp_path / "off")
    assert datasheet.main(arguments) == 1
    assert "make ripple-off" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_tables_step_fails_on_missing_offset_samples(tmp_path, capsys):
    assert datasheet.main(fake_runs(tmp_path, "datasheet_values.csv", samples=29)) == 1
    assert "29 offset samples" in capsys.readouterr().err


def test_tables_step_fails_on_a_missing_row(tmp_path, capsys):
    assert datasheet.main(fake_runs(tmp_path, "datasheet_missing_row.csv")) == 1
    assert "thd_lo" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_bench_inputs_are_the_cells_that_the_run_held(tmp_path):
    (tmp_path / "setup.toml").write_text(
        '[library]\ncells = ["ccia_core", "ccia_ctrl"]\nschematic = "ip/{cell}.spice"\n'
        '[[cell]]\nname = "ccia_core"\nlayout = "core.gds"\n'
        '[[bench]]\nname = "step"\ndeck = "step.sp"\n')
    (tmp_path / "step.sp").write_text("step: a bench\n.include ip/top.spice\n")
    (tmp_path / "cells.spice").write_text("* ccia_core, extracted by Magic\n.subckt ccia_core a b\n.ends\n")
    files = datasheet.bench_inputs("setup.toml", "step", tmp_path, tmp_path)
    assert files[:2] == ["step.sp", "ip/top.spice"]
    assert "core.gds" in files and "ip/ccia_ctrl.spice" not in files


def test_ratio_table_fails_on_a_missing_range(tmp_path):
    drawn = drawn_runs(tmp_path, RATIO_LOG.replace("ratio_n_mid = 33.29\n", ""))
    with pytest.raises(DatasheetError, match="range mid"):
        datasheet.ratio_table(drawn, [{"name": "tt"}])


def test_ratio_table_fails_on_a_garbled_ratio(tmp_path):
    drawn = drawn_runs(tmp_path, RATIO_LOG.replace("ratio_p_lo = 9.9874", "ratio_p_lo = nine"))
    with pytest.raises(DatasheetError, match="range lo"):
        datasheet.ratio_table(drawn, [{"name": "tt"}])
