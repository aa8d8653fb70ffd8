"""Generated netlists are committed as their generator writes them."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_capnet_matches_its_generator():
    spec = importlib.util.spec_from_file_location("gen_capnet", ROOT / "ip" / "gen_capnet.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (ROOT / "ip" / "ccia_capnet.spice").read_text() == generator.netlist()
