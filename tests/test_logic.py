import os

import pytest

from pocketbridgeamp import logic
from pocketbridgeamp.logic import LogicError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_passing_run():
    assert logic.parse(read_case("logic_pass.txt")) == {"failures": 0, "unknown_outputs": 0}


def test_failing_run_keeps_each_count_with_its_name():
    assert logic.parse(read_case("logic_fail.txt")) == {"failures": 315, "unknown_outputs": 2}


@pytest.mark.parametrize("case", ["logic_no_unknown.txt", "logic_garbled.txt", "logic_twice.txt", "logic_negative.txt"])
def test_bad_output_fails(case):
    with pytest.raises(LogicError):
        logic.parse(read_case(case))


def test_empty_output_fails():
    with pytest.raises(LogicError):
        logic.parse("")


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(LogicError, match="not on PATH"):
        logic.run(str(tmp_path))


def test_compile_error_fails(monkeypatch, tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module ccia_ctrl_tb; initial begin $display(\"failures = 0\") end\n")
    monkeypatch.setattr(logic, "SOURCES", [str(broken)])
    with pytest.raises(LogicError, match="iverilog exited"):
        logic.run(str(tmp_path / "run"))


def test_bench_passes_on_the_design(tmp_path, capsys):
    assert logic.main(["--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "unknown_outputs = 0"]
