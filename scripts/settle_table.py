#!/usr/bin/env python3
"""Settle comparison record"""

import argparse
import math
import re
import sys
from pathlib import Path

CORNER = "ss_cold"
BEGIN = ".. begin settle comparison"
END = ".. end settle comparison"
SETTLES = ("settle5_", "settle2_")
FIGURES = ["window_difference_mv", "master_amplitude_v", "master_amplitude_change_mv", "held_vddm_v",
           "hold_error_mv"]
# the AC figures of a settle may be missing, with the reason printed in their place
MEASURED = ["gain_1mhz_db", "edge_mhz", "ripple_db"]
VALUE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
TEXT = re.compile(r"^([a-z0-9_]+): (.+)$")

# columns of the comparison: heading, figure and format
COLUMNS = [
    ("Window difference (mV)", "window_difference_mv", "{:.2f}"),
    ("Amplitude (V)", "master_amplitude_v", "{:.3f}"),
    ("Amplitude change (mV)", "master_amplitude_change_mv", "{:+.2f}"),
    ("Held vddm (V)", "held_vddm_v", "{:.4f}"),
    ("Hold error (mV)", "hold_error_mv", "{:+.3f}"),
    ("Gain at 1 MHz (dB)", "gain_1mhz_db", "{:.2f}"),
    ("Edge (MHz)", "edge_mhz", "{:.3f}"),
    ("Ripple (dB)", "ripple_db", "{:.3f}"),
]


LABELS = {"settle5_": "5 us", "settle2_": "2 us", "gain_1mhz_db": "gain at 1 MHz", "edge_mhz": "edge",
          "ripple_db": "ripple"}


class RecordError(ValueError):
    """A run folder or record file that cannot give the comparison."""


def last_complaint(text):
    lines = [line.strip() for line in text.splitlines() if line.startswith("[gmcbench]")]
    return lines[-1] if lines else "no message from the bench"


def read_sample(log):
    """Figures and reasons that one sample's bench printed, checked for completeness."""
    if not log.exists():
        raise RecordError(f"{log}: missing")
    text = log.read_text(errors="replace")
    values, reasons = {}, {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            name, word = match.groups()
            try:
                number = float(word)
            except ValueError:
                raise RecordError(f"{log}: {name} is not a number ({word})") from None
            if not math.isfinite(number) or name in values:
                raise RecordError(f"{log}: {name} is not finite or printed twice")
            values[name] = number
            continue
        match = TEXT.match(line)
        if match:
            reasons[match.group(1)] = match.group(2)

    needed = ["vtune_v"] + [prefix + name for prefix in SETTLES for name in ["accepted"] + FIGURES]
    needed += [prefix + "reason" for prefix in SETTLES]
    missing = [name for name in needed if name not in values and name not in reasons]
    for prefix in SETTLES:
        for name in MEASURED:
            key = prefix + name
            if key not in values and not reasons.get(key, "").startswith("not measured"):
                missing.append(key)
    if missing:
        raise RecordError(f"{log}: no {', '.join(missing)}; the bench said: {last_complaint(text)}")
    if any(values[prefix + "accepted"] not in (0, 1) for prefix in SETTLES):
        raise RecordError(f"{log}: an acceptance is neither 0 nor 1")
    return values, reasons


def largest(samples, name, scale=1.0):
    """Sample and signed difference (2 us less 5 us) of largest size, and the count of samples with both figures."""
    found, count = None, 0
    for sample, (values, _) in samples.items():
        if "settle5_" + name in values and "settle2_" + name in values:
            count += 1
            difference = scale * (values["settle2_" + name] - values["settle5_" + name])
            if found is None or abs(difference) > abs(found[1]):
                found = (sample, difference)
    return found, count


def spans(numbers):
    """Sample numbers as runs, for example samples 1 to 4 and 7."""
    runs = []
    for number in sorted(numbers):
        if runs and number == runs[-1][1] + 1:
            runs[-1][1] = number
        else:
            runs.append([number, number])
    words = []
    for first, last in runs:
        if last - first > 1:
            words.append(f"{first} to {last}")
        else:
            words += [str(number) for number in range(first, last + 1)]
    text = words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]
    return ("sample " if len(numbers) == 1 else "samples ") + text


def cell(values, name, style):
    words = []
    for prefix in SETTLES:
        key = prefix + name
        words.append(style.format(values[key]) if key in values else "none")
    return " / ".join(words)


def accepted(values, reasons):
    return " / ".join("yes" if values[prefix + "accepted"] else "no, " + reasons[prefix + "reason"]
                      for prefix in SETTLES)


def range_of(samples, key, digits, unit):
    numbers = [values[key] for values, _ in samples.values() if key in values]
    if not numbers:
        return "not measured"
    return f"between {min(numbers):.{digits}f} and {max(numbers):.{digits}f} {unit}"


def spread(samples):
    """Range of the held vddm and of the gain at 1 MHz for each settle, as sentences."""
    return "\n".join(f"After {label} the held vddm lay {range_of(samples, prefix + 'held_vddm_v', 3, 'V')} and the "
                     f"gain at 1 MHz {range_of(samples, prefix + 'gain_1mhz_db', 2, 'dB')}."
                     for prefix, label in (("settle2_", "2 us"), ("settle5_", "5 us")))


def section(samples, commit):
    count = len(samples)
    lines = [
        BEGIN,
        "",
        "Settle comparison at ss_cold",
        "----------------------------",
        "",
        f"Each of the {count} fixed-seed mismatch samples at {CORNER} (ss, -40 C, 3.0 V) found its 25 MHz",
        "setting as the mismatch bench does: one staircase, 5 us settles and at most one correction. It",
        "then settled once more for 2 us after the release of pd at the same vtune, and was held and swept",
        "in AC whether or not that settle was accepted. Acceptance is the settle's own test, described under",
        "Design in the README. Each cell of the table gives the 5 us settle, then the 2 us settle.",
        "",
        "The figures come from the schematic macro with the extracted core, run by ``make settle-comparison``",
        f"(``signoff sim records/records.toml settle_comparison --corner {CORNER} --samples {count}``) at",
        f"commit {commit}. This section is written by ``scripts/settle_table.py``, and edits by hand are lost",
        "on its next run.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Sample",
        "     - vtune (V)",
    ]
    lines += [f"     - {heading}" for heading, _, _ in COLUMNS]
    lines.append("     - Accepted")
    for sample, (values, reasons) in samples.items():
        lines += [f"   * - {sample}", f"     - {values['vtune_v']:.4f}"]
        lines += [f"     - {cell(values, name, style)}" for _, name, style in COLUMNS]
        lines.append(f"     - {accepted(values, reasons)}")

    unmeasured = {}
    for sample, (values, reasons) in samples.items():
        for prefix in SETTLES:
            for name in MEASURED:
                if prefix + name not in values:
                    reason = reasons[prefix + name].removeprefix("not measured, ")
                    unmeasured.setdefault((LABELS[prefix], LABELS[name], reason), []).append(sample)
    if unmeasured:
        lines += ["", "A figure shown as none was not measured:", ""]
        lines += [f"- {settle} settle, {name}, {spans(numbers)}: {reason}"
                  for (settle, name, reason), numbers in unmeasured.items()]

    passed = sum(1 for values, _ in samples.values() if values["settle2_accepted"])
    lines += ["", "Differences are the 2 us settle less the 5 us settle.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Figure", "     - Value", "     - Sample",
              "   * - 2 us settles accepted", f"     - {passed} of {count}", "     -"]
    for heading, name, scale, style in (("ripple", "ripple_db", 1.0, "{:+.3f} dB"),
                                        ("held vddm", "held_vddm_v", 1e3, "{:+.2f} mV"),
                                        ("gain at 1 MHz", "gain_1mhz_db", 1.0, "{:+.2f} dB")):
        found, both = largest(samples, name, scale)
        if found is None:
            lines += [f"   * - Largest {heading} difference", f"     - none, no sample has a {heading} at both settles",
                      "     -"]
            continue
        among = "" if both == count else f" (from the {both} of {count} samples with both)"
        lines += [f"   * - Largest {heading} difference", f"     - {style.format(found[1])}{among}",
                  f"     - {found[0]}"]
    lines += ["", spread(samples), "", END]
    return "\n".join(lines) + "\n"


def replace_section(document, text):
    """The record file with the text between the markers replaced."""
    old = document.read_text() if document.exists() else ""
    if old.count(BEGIN) != 1 or old.count(END) != 1 or old.index(BEGIN) > old.index(END):
        raise RecordError(f"{document}: needs one '{BEGIN}' line followed by one '{END}' line")
    head, rest = old.split(BEGIN, 1)
    tail = rest.split(END, 1)[1].lstrip("\n")
    return head + text + ("\n" + tail if tail else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the settle comparison into the records")
    parser.add_argument("folder", type=Path, help="--out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--into", type=Path, required=True, help="record file with the section's markers")
    args = parser.parse_args(argv)
    if args.samples < 1:
        raise RecordError("--samples must be 1 or more")

    runs = args.folder / "spec" / "settle_comparison"
    samples = {}
    for sample in range(1, args.samples + 1):
        print(f"reading sample {sample}", file=sys.stderr)
        samples[sample] = read_sample(runs / f"{CORNER}_sample_{sample}" / "command.log")

    args.into.write_text(replace_section(args.into, section(samples, args.commit)))
    print(f"wrote the settle comparison of {len(samples)} samples into {args.into}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"settle_table: {error}")
