#!/usr/bin/env python3
"""Edge over the master's frequency and the passband gain, from the command benches of a signoff run."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gmcbench.records import RecordError, read_figures  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SETTINGS = [25, 40, 45]


def corner_of(folder):
    """Corner and sample number of a run folder such as ss_cold or ss_cold_sample_3."""
    name = Path(folder).name
    for corner in sorted(CORNERS, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            rest = name[len(corner):]
            sample = int(rest.rsplit("_", 1)[1]) if "sample" in rest else None
            return corner, sample
    raise RecordError(f"{folder}: not a run folder of a known corner")


def collect(spec):
    """Ratios by (setting, corner), mismatch ratios, and tuned40's gains by corner."""
    ratios, samples, gains = {}, [], {}
    for bench in ("tuned40", "wakeup", "mismatch"):
        logs = sorted((Path(spec) / bench).glob("*/command.log"))
        if not logs:
            raise RecordError(f"{Path(spec) / bench}: no runs")
        for log in logs:
            corner, sample = corner_of(log.parent)
            figures = read_figures(log)
            if "edge_to_master" not in figures or "edge_mhz" not in figures:
                raise RecordError(f"{log}: no edge_to_master or edge_mhz")
            if bench == "mismatch":
                samples.append(figures["edge_to_master"])
                continue
            setting = min(SETTINGS, key=lambda s: abs(s - figures["edge_mhz"]))
            ratios[(setting, corner)] = figures["edge_to_master"]
            if bench == "tuned40":
                missing = {"gain_1mhz_db", "gain_cm_up_change_db", "gain_cm_down_change_db"} - figures.keys()
                if missing:
                    raise RecordError(f"{log}: no " + ", ".join(sorted(missing)))
                gains[corner] = figures
    return ratios, samples, gains


def tables(spec):
    ratios, samples, gains = collect(spec)
    lines = ["| Setting | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for setting in SETTINGS:
        cells = [f"{ratios[(setting, c)]:.4f}" if (setting, c) in ratios else "not run" for c in CORNERS]
        lines.append(f"| {setting} MHz | " + " | ".join(cells) + " |")
    values = list(ratios.values())
    lines += ["", f"Over the corners and settings: {min(values):.4f} to {max(values):.4f}."]
    if samples:
        spread = np.std(samples, ddof=1) if len(samples) > 1 else float("nan")
        lines.append(f"Over {len(samples)} mismatch samples at ss_cold and 25 MHz: mean {np.mean(samples):.4f}, "
                     f"sigma {100 * spread / np.mean(samples):.2f}%, {min(samples):.4f} to {max(samples):.4f}.")
    lines += ["", "| Corner | Gain at 1 MHz (dB) | Common mode +100 mV (dB) | Common mode -100 mV (dB) |",
              "|---|---|---|---|"]
    for corner in CORNERS:
        if corner in gains:
            figures = gains[corner]
            lines.append(f"| {corner} | {figures['gain_1mhz_db']:.3f} | {figures['gain_cm_up_change_db']:+.3f} | "
                         f"{figures['gain_cm_down_change_db']:+.3f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a signoff run of signoff/gmc_filter.toml")
    args = parser.parse_args()
    print(f"reading {args.spec}", file=sys.stderr)
    try:
        print(tables(args.spec))
    except RecordError as error:
        sys.exit(f"edge_ratio: {error}")


if __name__ == "__main__":
    main()
