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


def test_a_wrong_unit_fails(config, tmp_path):
    corners, rows = config
    path = tmp_path / "values.csv"
    path.write_text((CASES / "datasheet_order_a.csv").read_text().replace("V/V", "dB"))
    with pytest.raises(DatasheetError, match="unit"):
        datasheet.characterise("gain_hi", rows["gain_hi"], datasheet.read_values(path), corners)


# the electrical table

def labels():
    return {bench: "extracted core" for bench in ("gain_hi", "gain_mid", "gain_lo", "top", "noise_hi", "thd_hi",
                                                   "thd_mid", "thd_lo", "offset", "stability")}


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
    netlist.write_text(".subckt pocketbridgeamp inp inn outp outn clk range rst_n ibias vdd vss test\n.ends\n")
    with pytest.raises(DatasheetError, match="ports"):
        datasheet.pin_table(netlist)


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


# the whole tables step

def fake_runs(tmp_path, values_case, samples=30):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / values_case, run / "spec" / "values.csv")
    for bench in ("gain_hi", "gain_mid", "gain_lo", "top", "noise_hi", "thd_hi", "thd_mid", "thd_lo", "stability"):
        for corner in ("tt", "ss_cold", "ff_hot"):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n* ccia_core, extracted by Magic\n")
            if bench == "top":
                (folder / "post.log").write_text("gain = 99.3\npower_uw = 140.5\n")
    for sample in range(1, samples + 1):
        folder = run / "spec" / "offset" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* ccia_core, extracted by Magic\n")
        (folder / "post.log").write_text(f"vos_uv = 1.5\ntone_mvpp = {2 * sample}\nripple_raw_mvpp = {3 * sample}\n")
    core = tmp_path / "core"
    core.mkdir()
    (core / "report.json").write_text(json.dumps({"figures": {"ccia_core.area_um2": 37444.9}}))
    doc = tmp_path / "doc"
    doc.mkdir()
    from PIL import Image
    for name in datasheet.FIGURES:
        Image.new("RGB", (4, 4)).save(doc / f"{name}.png", pnginfo=caption_info(f"caption of {name}"))
    return ["tables", "--run", str(run), "--core-run", str(core), "--doc", str(doc), "--commit", "abc1234",
            "--out", str(tmp_path / "datasheet.md")]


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
    assert "*caption of bridge_step*" in text
    assert "37,445 um2" in text and "| ff_hot | 140.5 |" in text
    assert "not filled yet" in text
    assert "| 200 kHz tone | 31 | 60 |" in text and "| Raw peak to peak | 46.5 | 90 |" in text
    assert "{{" not in text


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
