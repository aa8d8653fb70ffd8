import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SPEC = importlib.util.spec_from_file_location("coupling", os.path.join(ROOT, "layout", "coupling.py"))
coupling = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(coupling)


def extracted():
    return {cell: coupling.coupling(os.path.join(CASES, f"coupling_{cell.split('_')[1]}.spice"))
            for cell in ("ccia_chopper", "ccia_capnet", "ccia_core")}


def test_both_orders_of_a_pair_add_up():
    between, ports = coupling.coupling(os.path.join(CASES, "coupling_chopper.spice"))
    assert ports[:4] == ["a", "b", "c", "d"]
    assert between[frozenset(("p1", "c"))] == pytest.approx(0.4)
    assert between[frozenset(("p2b", "a"))] == pytest.approx(0.2)


def test_chopper_ports_take_the_top_level_names():
    total = coupling.top_level(extracted())
    # CHin's c is ap and CHfb's c is fp, both on pi1; CHin's d is an
    assert total[frozenset(("pi1", "ap"))] == pytest.approx(0.4)
    assert total[frozenset(("pi1", "fp"))] == pytest.approx(0.4)
    assert total[frozenset(("pi1", "an"))] == pytest.approx(0.4)
    # the core's p1 is CHout's phase, not the input choppers'
    assert total[frozenset(("p1", "xp"))] == pytest.approx(0.05)
    # a net inside a block is kept apart for each instance
    assert total[frozenset(("pi2b", "CHin.internal_1"))] == pytest.approx(5)


def test_tables_give_the_difference_of_each_pair():
    total = coupling.top_level(extracted())
    settle = next(line for line in coupling.network_table(total) if line.startswith("| settle |"))
    assert settle.split(" | ")[1:4] == ["0.200", "0.250", "-0.050"]
    xn = next(line for line in coupling.output_table(total) if line.startswith("| xn |"))
    assert xn == "| xn | 0.010 | 0.000 | 0.020 | 0.000 |"


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt x a b\nC0 a b lots\n.ends\n")
    with pytest.raises(ValueError):
        coupling.coupling(path)


def test_missing_subckt_fails(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text("C0 a b 1f\n")
    with pytest.raises(ValueError, match="subckt"):
        coupling.coupling(path)
