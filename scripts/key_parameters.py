#!/usr/bin/env python3
"""Key-parameter table for the README from the values.csv files of signoff runs."""

import csv
import sys
from collections import defaultdict

# row, parameter, conditions, netlist
MACRO = "extracted blocks in the schematic top level"
BLOCK = "extracted blocks without the core"
ALONE = "extracted block alone"
ALONE_RC = "extracted block alone, with wire resistance"
CORE = "extracted core alone, with wire resistance"
MODEL = "Verilog-A model against the extracted blocks in the schematic top level"
WHOLE = "whole drawn macro, extracted"
ROWS = [
    ("edge_top", "Passband edge, vtune 1.8 V", "Q loop settled", MACRO),
    ("edge_bottom", "Passband edge where the downward staircase stopped",
     "vtune stepped down from a running master until the edge is 24.75 MHz or less", MACRO),
    ("rail_top", "Highest settled rail, vtune 1.8 V", "vdd, vddq, vddm", MACRO),
    ("ripple_40", "Passband ripple", "40 MHz setting", MACRO),
    ("hd3_40", "HD3, 200 mVpp at edge/3", "40 MHz setting", MACRO),
    ("master_spur", "Master's frequency at the quiet output", "40 MHz setting, against a 100 mV peak tone", MACRO),
    ("stopband", "Stopband beyond 2.5 x edge (stretch)", "40 MHz setting", MACRO),
    ("noise", "Input noise, 1 MHz to edge (stretch)", "40 MHz setting, from .noise", MACRO),
    ("power", "Power from all supplies", "40 MHz setting", MACRO),
    ("pd_current", "Power-down current", "pd high, vtune 1.8 V", MACRO),
    ("wakeup", "Wake-up to 0.5 dB at the edge", "25 and 45 MHz settings", MACRO),
    ("vco_start", "Master start to 10% of amplitude", "25 and 45 MHz settings", MACRO),
    ("bias_start", "Bias start to 10%", "25 and 45 MHz settings", MACRO),
    ("seed", "Master's offset when vddm first reaches its final value", "25 and 45 MHz settings", MACRO),
    ("burst_peak", "Highest output in a quiet wake-up", "25 and 45 MHz settings, input quiet", MACRO),
    ("restart", "Master restart after vtune at 0.5 V for 1 us", "45 MHz setting, to 10% of amplitude", MACRO),
    ("lossless_error", "vddm less the filter cell's small-signal lossless vdd", "25 and 45 MHz settings", MACRO),
    ("osc_out_frequency", "osc_out frequency against the master's", "25 and 45 MHz settings", MACRO),
    ("osc_out_duty", "osc_out duty cycle", "25 and 45 MHz settings", MACRO),
    ("function", "Gain 5 MHz less gain 200 MHz", "vtune 1.5 V", MACRO),
    ("macro_function", "Gain 5 MHz less gain 200 MHz, whole macro", "vtune 1.5 V", WHOLE),
    ("core_function", "Gain 5 MHz less gain 200 MHz, core alone", "vddq 1.5 V, vdd and vddm 40 mV lower", CORE),
    ("rail_peak_pulled_10k", "Highest rail at wake-up, vtune at vpp", "through 10 kOhm", MACRO),
    ("rail_peak_198", "Highest rail at wake-up, vtune 1.98 V", "through 10 kOhm", MACRO),
    ("vtune_step", "vddq settling after vtune falls 0.5 V", "within 10 mV", MACRO),
    ("pm_vdd", "Phase margin, buffer A", "vtune 0.8 and 1.8 V", MACRO),
    ("pm_vddq", "Phase margin, buffer B", "vtune 0.8 and 1.8 V", MACRO),
    ("pm_qbias", "Phase margin, qbias regulation", "vtune 0.8 and 1.8 V", MACRO),
    ("vref_level", "vref", "block alone", BLOCK),
    ("vref_start", "vref start to 1%", "block alone, from en", BLOCK),
    ("vref_sigma", "vref mismatch sigma", "20 samples at tt", BLOCK),
    ("vtune_wake_charge", "Charge drawn from vtune at wake-up", "pin from 1.8 V through 10 kOhm", MACRO),
    ("clamp_peak_step", "Buffer output peak, input stepped to vpp", "block alone", BLOCK),
    ("model_gain", "Model's gain at the edge against the transistors'", "40 MHz setting, magnitude", MODEL),
    ("mismatch_ripple_25", "Mismatch samples with ripple within 1.5 dB", "ss, -40 C, 3.0 V, 25 MHz", MACRO),
    ("rail_spread", "Largest spread of a core rail over the units", "rail taps, vddq 1.5 V", CORE),
    ("buffer_tracking", "Supply buffer output less its input", "input 1.5 V, 10 mA load", ALONE_RC),
    ("limit_level", "Input limit level, vtune at vpp", "through 10 kOhm", ALONE),
    ("vref_alone_level", "vref", "after a start from power-down", ALONE),
    ("bias_alone_start", "Bias start to 1% of its current", "from en", ALONE),
    ("pd_shift_static", "Level shifter static current", "pd high and pd low", ALONE),
    ("qbias_copy_ratio", "Copy into vddm against four times the replica, less one", "vddq and vddm 1.5 V", ALONE_RC),
    ("osc_buffer_load_spread", "Spread of the load on the four master nodes", "40 MHz, 0.6 V common mode", ALONE),
    ("vcm_load_shift", "vcm move with 20 kOhm to either rail", "vdd 1.5 V", ALONE),
]


def main(paths):
    values = defaultdict(list)
    units = {}
    for path in paths:
        print(f"reading {path}", file=sys.stderr)
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                values[record["row"]].append((record["where"], float(record["value"])))
                units[record["row"]] = record["unit"]
    print("| Parameter | Min | Typ | Max | Unit | Conditions | Netlist |")
    print("|---|---|---|---|---|---|---|")
    for row, parameter, conditions, netlist in ROWS:
        found = values.get(row)
        if not found:
            print(f"| {parameter} | | | | | {conditions}; no value in this run | {netlist} |")
            continue
        numbers = [value for _, value in found]
        typical = [value for where, value in found if where.split()[0] == "tt"]
        typical_text = f"{typical[0]:.4g}" if typical else ""
        print(f"| {parameter} | {min(numbers):.4g} | {typical_text} | {max(numbers):.4g} | {units[row]} | "
              f"{conditions} | {netlist} |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: key_parameters.py build/signoff/gmc_filter/spec/values.csv [more values.csv]")
    main(sys.argv[1:])
