import subprocess
import sys

import numpy as np
import pytest

from pocketbridgeamp import gmid

CASES = gmid.ROOT / "tests" / "cases"

# Known answers for nfet_01v8 at L = 0.5 um and 27 C, from "Transconductance and gm/ID",
# sections "One chart per length: g_m/I_D against current density" and "Sizing a device with the chart"
DEVICE, LENGTH, CORNER = "nfet_01v8", "0.5", "tt"
KNOWN_GM_ID, KNOWN_DENSITY = 15.0, 2.77e-6
KNOWN_WIDTH, KNOWN_CURRENT, KNOWN_GM = 2.4, 6.667e-6, 100e-6
KNOWN_PLATEAU = 26.4
WIDE_LIMIT = 0.06


def current_table(device, length, corner):
    path = gmid.CHART_DIR / gmid.table_name(device, length, corner)
    sources = [gmid.ROOT / "pocketbridgeamp" / "gmid.py", gmid.CORNERS_FILE]
    if not path.exists() or any(path.stat().st_mtime < source.stat().st_mtime for source in sources):
        gmid.build_tables(device, [length], corner)
    return path


@pytest.fixture(scope="module")
def chart():
    path = current_table(DEVICE, LENGTH, CORNER)
    return gmid.read_table(path, gmid.CHART_COLUMNS, "jd_a_per_um")


def run_tool(*args):
    return subprocess.run([sys.executable, "-m", "pocketbridgeamp.gmid", *args],
                          cwd=gmid.ROOT, capture_output=True, text=True)


def size_args(**overrides):
    values = {"device": DEVICE, "length": LENGTH, "corner": CORNER, "gm": "100u", "gmid": "15"}
    values.update(overrides)
    args = ["size"]
    for name, value in values.items():
        if value is not None:
            args += [f"--{name.replace('_', '-')}", str(value)]
    return args


def assert_refused(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0]


# known answers

def test_gm_id_at_known_density(chart):
    value = np.interp(np.log10(KNOWN_DENSITY), np.log10(chart["jd_a_per_um"]), chart["gm_id"])
    assert abs(value - KNOWN_GM_ID) < 0.3, f"g_m/I_D = {value:.3f} at 2.77 uA/um"


def test_current_fed_bench_gm(tmp_path):
    gm = gmid.measure_gm(DEVICE, LENGTH, KNOWN_WIDTH, KNOWN_CURRENT, CORNER, tmp_path)
    assert abs(gm / KNOWN_GM - 1) < 0.02, f"gm = {gm * 1e6:.2f} uS"


def test_weak_inversion_plateau(chart):
    plateau = chart["gm_id"].max()
    assert abs(plateau - KNOWN_PLATEAU) < 0.5, f"plateau {plateau:.2f} 1/V"


def test_wide_device_matches_narrow(tmp_path):
    narrow, wide = gmid.simulate_chart(DEVICE, [(LENGTH, 2.0), (LENGTH, 8.0)], CORNER, tmp_path, "width")
    density = np.log10(narrow["jd_a_per_um"])
    wide_gm_id = np.interp(density, np.log10(wide["jd_a_per_um"]), wide["gm_id"])
    ratio = wide_gm_id / narrow["gm_id"] - 1
    assert np.abs(ratio).max() < WIDE_LIMIT, f"W = 8 runs {ratio.min():+.2%} to {ratio.max():+.2%}"


def test_size_prints_known_answer(chart):
    result = run_tool(*size_args())
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "Jd 2.77 uA/um, ID 6.667 uA, W 2.4 um"


def test_size_by_current_matches_size_by_gm(chart):
    result = run_tool(*size_args(gm=None, id="6.667u"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "Jd 2.77 uA/um, ID 6.667 uA, W 2.4 um"


def test_switch_size_reports_both_widths():
    current_table("switch_lvt", "0.15", "ss_cold")
    result = run_tool("size", "--switch", "tg_lvt", "--length", "0.15", "--ron", "1k",
                      "--vch", "0.3:1.3", "--corner", "ss_cold")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("Wn ") and ", Wp " in result.stdout and "worst" in result.stdout


# bad input

def test_missing_table_names_build_call(tmp_path):
    result = run_tool(*size_args(chart_dir=tmp_path))
    assert_refused(result, "make charts DEV=nfet_01v8 L=0.5 CORNER=tt")


@pytest.mark.parametrize("case, words", [
    ("gmid_truncated.csv", ["fields"]),
    ("gmid_short.csv", ["rows"]),
    ("gmid_bad_header.csv", ["header"]),
    ("gmid_non_numeric.csv", ["non-numeric"]),
    ("gmid_non_monotonic.csv", ["monotonic"]),
])
def test_broken_table_refused(case, words):
    assert_refused(run_tool(*size_args(table=CASES / case)), *words)


@pytest.mark.parametrize("value", ["40", "1"])
def test_gm_id_outside_table_refused(chart, value):
    assert_refused(run_tool(*size_args(gmid=value)), "outside")


def test_unknown_device_refused():
    assert_refused(run_tool(*size_args(device="nfet_99")), "unknown device nfet_99")


def test_unknown_length_refused():
    assert_refused(run_tool(*size_args(length="0.7")), "L=0.7", "chart_set.txt")


def test_unknown_corner_refused():
    assert_refused(run_tool(*size_args(corner="nocorner")), "unknown corner nocorner")


def switch_table():
    return gmid.read_table(current_table("switch_lvt", "0.15", "ss_cold"), gmid.SWITCH_COLUMNS, "vch")


def test_gate_ratio_from_device_columns():
    table = switch_table()
    _, equal = gmid.worst_switch(table, "tg", 0.3, 1.3)
    _, from_columns = gmid.worst_switch(table, "tg", 0.3, 1.3, ratio=1.0)
    _, wider_pfet = gmid.worst_switch(table, "tg", 0.3, 1.3, ratio=2.0)
    assert from_columns == pytest.approx(equal, rel=0.02)
    assert wider_pfet < 0.8 * from_columns


def test_ratio_only_for_a_transmission_gate():
    table = switch_table()
    with pytest.raises(gmid.SizingError):
        gmid.size_switch(table, "nfet_lvt", 1e3, 0.3, 1.3, ratio=1.5)
    with pytest.raises(gmid.SizingError):
        gmid.size_switch(table, "tg_lvt", 1e3, 0.3, 1.3, ratio=-1)
