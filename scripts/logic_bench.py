#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  Icarus benches of the wake-up sequencer
# ============================================================================

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = [os.path.join(ROOT, "rtl", "sequencer.sv")]
TIMEOUT_S = 120

# bench file, top module, figures it must print with the count of its checks first
BENCHES = [
    ("rtl/tb/sequencer_tb.sv",       "sequencer_tb",       ["checks", "failures"]),
    ("rtl/tb/sequencer_reset_tb.sv", "sequencer_reset_tb", ["reset_checks", "unknown_outputs"]),
]


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Each name must be printed exactly once as 'name = integer'."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"'{name} = N' printed {len(found)} times")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"'{name} = {found[0]}' is not a count")
        figures[name] = int(found[0])
    if figures[names[0]] == 0:
        raise BenchError(f"{names[0]} is 0, so nothing was compared")
    return figures


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s") from None
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def run_bench(folder, source, top, names):
    image = os.path.join(folder, f"{top}.vvp")
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image] + RTL + [source],
        os.path.join(folder, f"{top}.compile.log"))
    output = run(["vvp", "-n", image], os.path.join(folder, f"{top}.log"))
    return read_figures(output, names)


def main():
    folder = os.environ.get("SIGNOFF_DIR", "build/logic")
    os.makedirs(folder, exist_ok=True)
    try:
        for source, top, names in BENCHES:
            figures = run_bench(folder, os.path.join(ROOT, source), top, names)
            for name, value in figures.items():
                print(f"{name} = {value}")
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
