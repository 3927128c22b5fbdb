#!/usr/bin/env python3
"""Key-parameter table for the README from a signoff run's values.csv."""

import csv
import sys
from collections import defaultdict

# row, parameter, conditions
ROWS = [
    ("edge_top", "Passband edge, vtune 1.8 V", "Q loop settled"),
    ("edge_bottom", "Lowest passband edge", "vtune stepped down, master oscillating"),
    ("rail_top", "Highest settled rail, vtune 1.8 V", "vdd, vddq, vddm"),
    ("ripple_40", "Passband ripple", "40 MHz setting"),
    ("hd3_40", "HD3, 200 mVpp at edge/3", "40 MHz setting"),
    ("stopband", "Stopband beyond 2.5 x edge (stretch)", "40 MHz setting"),
    ("noise", "Input noise, 1 MHz to edge (stretch)", "40 MHz setting, from .noise"),
    ("power", "Power from all supplies", "40 MHz setting"),
    ("pd_current", "Power-down current", "pd high, vtune 1.8 V"),
    ("wakeup", "Wake-up to 0.5 dB at the edge", "25 and 45 MHz settings"),
    ("vco_start", "Master start to 10% of amplitude", "25 and 45 MHz settings"),
    ("bias_start", "Bias start to 10%", "25 and 45 MHz settings"),
    ("function", "Gain 5 MHz less gain 200 MHz", "vtune 1.5 V"),
    ("pm_vdd", "Phase margin, buffer A", "vtune 0.8 and 1.8 V"),
    ("pm_vddq", "Phase margin, buffer B", "vtune 0.8 and 1.8 V"),
    ("pm_qbias", "Phase margin, qbias regulation", "vtune 0.8 and 1.8 V"),
    ("mismatch_ripple_25", "Mismatch samples with ripple within 1.5 dB", "ss, -40 C, 3.0 V, 25 MHz"),
]


def main(path):
    values = defaultdict(list)
    units = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values[record["row"]].append((record["where"], float(record["value"])))
            units[record["row"]] = record["unit"]
    print("| Parameter | Min | Typ | Max | Unit | Conditions |")
    print("|---|---|---|---|---|---|")
    for row, parameter, conditions in ROWS:
        found = values.get(row)
        if not found:
            print(f"| {parameter} | | | | | {conditions}; no value in this run |")
            continue
        numbers = [value for _, value in found]
        typical = [value for where, value in found if where.split()[0] == "tt"]
        typical_text = f"{typical[0]:.4g}" if typical else ""
        print(f"| {parameter} | {min(numbers):.4g} | {typical_text} | {max(numbers):.4g} | {units[row]} | "
              f"{conditions} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: key_parameters.py build/signoff/gmc_filter/spec/values.csv")
    print(f"reading {sys.argv[1]}", file=sys.stderr)
    main(sys.argv[1])
