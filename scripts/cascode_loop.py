#!/usr/bin/env python3
# ============================================================================
# cascode_loop.py  regulated-cascode loop gain of the OTA
# ============================================================================
"""Breaks each regulated-cascode loop at its cascode gate and runs the deck.

The OTA's netlist (extracted or schematic) ties the cascode amplifier's
output and the cascode gate into one net, so a copy of it is written with
the gate of each nmos cascode on a net of its own, which the deck bridges
with its test sources. Every other device and wiring capacitor stays on the
amplifier's side.
"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from scripts.model_bench import BenchError, run_deck, run_folder  # noqa: E402

# amplifier output, fold node, and the net that the cascode gate moves to
BREAKS = (("ncgp", "foldp", "ncgpg"), ("ncgn", "foldn", "ncgng"))
FIGURES = ("pm_p_deg", "pm_n_deg", "ugf_p_mhz", "ugf_n_mhz", "gain_p_db", "gain_n_db",
           "main_ugf_mhz", "main_bw_mhz")


def split_gates(text, cell="ota", breaks=BREAKS):
    """The netlist with each cascode gate of the cell moved to its own net."""
    lines = text.splitlines()
    inside, found = False, {gate: 0 for gate, _, _ in breaks}
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith(("x", "m")) or len(words) < 5:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        for amplifier, fold, moved in breaks:
            if gate == amplifier and fold in (drain, source) and "nmos" in line.lower():
                words[2] = moved
                lines[index] = " ".join(words)
                found[amplifier] += 1
    wrong = {gate: count for gate, count in found.items() if count != 1}
    if wrong:
        counts = ", ".join(f"{gate} on {count}" for gate, count in wrong.items())
        raise BenchError(f"cell {cell}: expected one nmos cascode for each gate, found {counts}")
    return "\n".join(lines) + "\n"


def worst_loop(values):
    """Phase margin and crossover of the worse of the two cascode loops."""
    for name in FIGURES:
        if name not in values or not math.isfinite(values[name]):
            raise BenchError(f"cascode deck: no figure {name}")
    side = "p" if values["pm_p_deg"] <= values["pm_n_deg"] else "n"
    return {
        "pm_deg":       values[f"pm_{side}_deg"],
        "ugf_mhz":      values[f"ugf_{side}_mhz"],
        "gain_db":      min(values["gain_p_db"], values["gain_n_db"]),
        "pm_p_deg":     values["pm_p_deg"],
        "pm_n_deg":     values["pm_n_deg"],
        "main_ugf_mhz": values["main_ugf_mhz"],
        "main_bw_mhz":  values["main_bw_mhz"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default="benches/cascode.sp")
    options = parser.parse_args(argv)

    environment = os.environ
    try:
        folder = run_folder(environment)
        try:
            with open(environment["SIGNOFF_NETLIST"]) as handle:
                text = handle.read()
        except OSError as error:
            raise BenchError(f"cannot read {environment['SIGNOFF_NETLIST']}: {error.strerror}") from None

        netlist = os.path.join(folder, "cells_split.spice")
        with open(netlist, "w") as handle:
            handle.write(split_gates(text))
        values = run_deck("cascode", options.deck, folder,
                          {"SIGNOFF_HEADER": environment["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": netlist})
        figures = worst_loop(values)
    except BenchError as error:
        print(f"cascode_loop.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
