#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ci_times.py  Run times of a whole sign-off run
# ---------------------------------------------------------------------------
"""Usage: python3 doc/ci_times.py [RUN_FOLDER]

RUN_FOLDER is the out folder of `signoff run signoff/yelquant.toml`
(build/signoff/yelquant by default). Prints one table row a bench and one a
planted fault, as reStructuredText.
"""

import argparse
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def files(folder):
    return [path for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]


def wall_seconds(folder):
    """Seconds from the first file written in folder to the last."""
    stamps = [path.stat().st_mtime for path in files(folder)]
    if len(stamps) < 2:
        raise SystemExit(f"ci_times: {folder} holds too few files to time")
    return max(stamps) - min(stamps)


def analysis_seconds(folder):
    """CPU seconds that ngspice reports for its analyses, where a log holds them."""
    total, found = 0.0, False
    for path in folder.rglob("*.log"):
        for match in ANALYSIS.finditer(path.read_text(errors="replace")):
            total += float(match.group(1))
            found = True
    return total if found else None


def span(values):
    low, high = min(values), max(values)
    return f"{low:.0f}" if round(low) == round(high) else f"{low:.0f} to {high:.0f}"


def bench_rows(spec):
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise SystemExit(f"ci_times: {bench} holds no run")
        walls = [wall_seconds(run) for run in runs]
        cpus = [value for value in map(analysis_seconds, runs) if value is not None]
        rows.append((bench.name, len(runs), span(walls), f"{sum(walls):.0f}",
                     span(cpus) if len(cpus) == len(runs) else "not logged"))
    return rows


def fault_rows(faults):
    return [(fault.name, f"{wall_seconds(fault):.0f}")
            for fault in sorted(path for path in faults.iterdir() if path.is_dir())]


def table(title, header, rows, widths):
    lines = [".. list-table:: " + title, "   :header-rows: 1", "   :widths: " + widths, ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 doc/ci_times.py")
    parser.add_argument("folder", nargs="?", default="build/signoff/yelquant")
    options = parser.parse_args(arguments)

    folder = Path(options.folder)
    spec, faults = folder / "spec", folder / "faults"
    for path in (spec, faults):
        if not path.is_dir():
            raise SystemExit(f"ci_times: no folder {path}")

    print(table("Bench runs", ("Bench", "Runs", "Wall s a run", "Wall s in all",
                               "Analysis CPU s a run"),
                bench_rows(spec), "25 10 20 20 25"))
    print()
    print(table("Planted faults", ("Fault", "Wall s"), fault_rows(faults), "60 40"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
