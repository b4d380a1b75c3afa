"""The sequencer's self-checking bench and reset test in Icarus, as the command bench logic.

Run from the project root; output files go to $SIGNOFF_DIR (build/logic without it):
    python3 -m altcor.logic
Prints 'failures = N' and 'unknown_outputs = N'. A compile or simulation error, a missing or
garbled figure line, or a run that checked nothing exits non-zero with no figure.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/sequencer.sv"]
BENCH = "tests/logic/sequencer_tb.sv"
RESET_TEST = "tests/logic/sequencer_reset_tb.sv"
TIME_LIMIT = 300  # seconds a simulation may take

# The RTL instantiates the kit's clock-gate cell, so the kit's functional models are compiled
# with it, at zero delay: with unit delays the benches' sampling instants, 0.1 ns after a pd edge,
# come too early.
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_OPTIONS = ["-DFUNCTIONAL", "-DUNIT_DELAY="]


class LogicError(RuntimeError):
    pass


# PARSING

def read_count(text, name):
    """The one 'name = N' line of a simulation log, N a whole number."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = pattern.findall(text)
    if not values:
        raise LogicError(f"no '{name} = N' line in the simulation output")
    if len(values) > 1:
        raise LogicError(f"{len(values)} '{name}' lines in the simulation output")
    if not values[0].isdigit():
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def bench_failures(text):
    """Failed checks of the self-checking bench; a bench that checked nothing is an error."""
    checks = read_count(text, "checks")
    failures = read_count(text, "failures")
    if checks == 0:
        raise LogicError("the bench made no checks")
    listed = len(re.findall(r"^FAIL ", text, re.MULTILINE))
    if listed != failures:
        raise LogicError(f"the bench lists {listed} failures and counts {failures}")
    return failures


def reset_unknowns(text):
    """Unknown samples of ready after pd was asserted; a test with no samples is an error."""
    samples = read_count(text, "samples")
    unknown = read_count(text, "unknown_outputs")
    if samples == 0:
        raise LogicError("the reset test took no samples")
    if unknown > samples:
        raise LogicError(f"{unknown} unknown outputs in {samples} samples")
    return unknown


# SIMULATION

def simulate(name, sources, folder):
    """Compile with iverilog -g2012, run vvp, and return its output; a tool error raises."""
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    steps = [
        ["iverilog", "-g2012", *CELL_OPTIONS, "-o", str(image),
         str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v"), *sources],
        ["vvp", "-n", str(image)],
    ]
    output = ""
    for command in steps:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
        except FileNotFoundError:
            raise LogicError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise LogicError(f"{name}: {command[0]} ran past {TIME_LIMIT} s") from None
        output += result.stdout + result.stderr
        log.write_text(output)
        if result.returncode != 0:
            raise LogicError(f"{name}: {command[0]} exited with {result.returncode}, see {log}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altcor.logic", description=__doc__.splitlines()[0])
    parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        failures = bench_failures(simulate("sequencer_tb", RTL + [BENCH], folder))
        unknown = reset_unknowns(simulate("sequencer_reset_tb", RTL + [RESET_TEST], folder))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
