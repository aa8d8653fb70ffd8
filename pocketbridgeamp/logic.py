"""Command bench of the control logic: its Icarus testbench and reset test.

Run by the sign-off tool in SIGNOFF_DIR, or by hand:
    python3 -m pocketbridgeamp.logic --dir build/logic/run
"""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/ccia_ctrl.sv", "tb/ccia_ctrl_tb.sv"]
FIGURES = ["failures", "unknown_outputs"]

# The bench runs about 4,500 clock periods in well under a second; a run this long has hung.
TIMEOUT_S = 300


class LogicError(Exception):
    pass


def parse(text):
    """The bench's figures, each from exactly one line "name = N"."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in FIGURES:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match:
            raise LogicError(f"garbled line: '{line.strip()}'")
        name = match.group(1)
        if name in values:
            raise LogicError(f"{name} printed twice")
        values[name] = int(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise LogicError(f"the bench printed no {', '.join(missing)}")
    return values


def run_tool(command, run_dir, log_name):
    log_path = os.path.join(run_dir, log_name)
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran longer than {TIMEOUT_S} s") from None
    with open(log_path, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-20:])
        raise LogicError(f"{command[0]} exited with {result.returncode} (log {log_path}):\n{tail}")
    return result.stdout


def run(run_dir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    os.makedirs(run_dir, exist_ok=True)
    sources = [os.path.join(ROOT, path) for path in SOURCES]
    run_tool(["iverilog", "-g2012", "-s", "ccia_ctrl_tb", "-o", "ccia_ctrl_tb.vvp", *sources], run_dir, "compile.log")
    output = run_tool(["vvp", "-n", "ccia_ctrl_tb.vvp"], run_dir, "sim.log")
    return parse(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pocketbridgeamp.logic")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or "build/logic/run")
    args = parser.parse_args(argv)
    try:
        values = run(os.path.abspath(args.dir))
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
