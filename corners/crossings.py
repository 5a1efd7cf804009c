"""Each block's shortest bench at the crossings of the ranges, written to doc/crossings.rst."""

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "corners/crossings.toml"
COMMAND = "make crossings"

CROSSINGS = {
    "ss_cold_high": "ss, 1.32 V, 0 C, passives wcs",
    "ff_hot_low": "ff, 1.08 V, 100 C, passives bcs",
    "ss_passives_fast": "ss, 1.08 V, 0 C, passives bcs",
    "ff_passives_slow": "ff, 1.32 V, 100 C, passives wcs",
    "sf_cold": "sf, 1.08 V, 0 C, passives typical",
    "fs_cold": "fs, 1.08 V, 0 C, passives typical",
    "sf_hot": "sf, 1.32 V, 100 C, passives typical",
    "fs_hot": "fs, 1.32 V, 100 C, passives typical",
}
MAIN = ["ss_cold_high", "ff_hot_low", "ss_passives_fast", "ff_passives_slow"]
SKEWED = ["sf_cold", "fs_cold", "sf_hot", "fs_hot"]

# Benches whose rows are judged on mismatch samples also run two samples, the fewest that
# signoff sim takes. Their rows' nominal-sample twins in the configuration run beside them.
SAMPLED = {"trim", "transfer", "comparator", "calibrate"}

BENCHES = [
    ("Bias and reset", "startup", MAIN),
    ("DAC reference", "refloop", MAIN),
    ("Amplifier core", "loop", MAIN),
    ("Amplifier core", "headroom", MAIN),
    ("Amplifier core", "tail", MAIN),
    ("Amplifier core", "wakeup", MAIN),
    ("Trim DAC", "trim", MAIN),
    ("Network", "transfer", MAIN),
    ("Comparator", "comparator", MAIN + SKEWED),
    ("Calibration switches", "calswitch", MAIN),
    ("Whole front end", "calibrate", MAIN),
]


def read_table(path):
    """Rows of a table.md that signoff leaves, as dictionaries keyed by its header."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("|"):
        raise ValueError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: row with {len(cells)} cells under {len(header)} columns: {line}")
        rows.append(dict(zip(header, cells)))
    return rows


def run(bench, corner, out_dir, simulate=True):
    """The rows of one bench at one crossing. signoff sim exits 1 where a row is missed, so
    its table decides, and a run that left no table has no figure."""
    folder = out_dir / f"{bench}.{corner}"
    log = out_dir / f"{bench}.{corner}.log"
    samples = "2" if bench in SAMPLED else "0"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", samples,
               "-j", "1", "--out", str(folder)]
    if simulate:
        shutil.rmtree(folder, ignore_errors=True)
        with open(log, "w") as handle:
            subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    table = folder / "spec" / "table.md"
    if not table.exists():
        return None, f"no table from signoff sim, see {log.relative_to(ROOT)}"
    try:
        rows = read_table(table)
    except ValueError as error:
        return None, str(error)
    if not rows:
        return None, f"signoff sim judged no row, see {log.relative_to(ROOT)}"
    return rows, None


def rst_table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def document(results):
    corners = rst_table(["Crossing", "Process, supply, temperature, passives"],
                        [[name, text] for name, text in CROSSINGS.items()])
    rows, failures = [], []
    for block, bench, corner, table, error in results:
        if table is None:
            rows.append([block, bench, corner, "not measured", "", "", error])
            failures.append(f"{bench} at {corner}")
            continue
        for row in table:
            where = row.get("Where") or corner
            figure = f"{row['Worst']} {row['Unit']}".strip()
            status = row["Status"].replace(" on the schematic", "")
            rows.append([block, bench, where, row["Row"], figure, row["Limit"], status])
    results_table = rst_table(["Block", "Bench", "Crossing", "Row", "Figure", "Limit", "Met"], rows)
    missed = [row for row in rows if row[6].startswith("missed")]
    unmeasured = [row for row in rows if row[6] == "not measured" and row[3] != "not measured"]
    failures += [f"{row[3]} ({row[1]} at {row[2]})" for row in unmeasured]
    summary = (f"{len(rows)} rows, {len(missed)} missed, {len(unmeasured)} not measured, "
               f"{len(failures) - len(unmeasured)} runs without a table.")
    text = f"""Crossings of the ranges
=======================

The sign-off corners (tt, ss_cold and ff_hot) pair slow devices with the low supply, cold and
slow passives, and fast devices with the high supply, heat and fast passives. The crossings
below take the other combinations that the specification's ranges allow. Each block's
shortest bench ran once at each crossing without mismatch. Where its rows are judged on
samples (trim, transfer, comparator and calibrate) it also ran on the first two mismatch
samples, and the rows that end in "nominal sample" hold the same limits on the run without
mismatch. The gain rows at both ends of the supply range run at 1.08 and 1.32 V whatever
the crossing's own supply. The comparator's bench also ran at the skewed corners sf and fs.
The amplifier core is extracted from its layout, and the other blocks are schematics.

{corners}

The runs were made by ``{COMMAND}`` (corners/crossings.py), which runs
``signoff sim {CONFIG} BENCH --corner CROSSING --samples N`` for each line (N is 0, or 2
where rows take samples) and copies the figures and verdicts that signoff printed for each
row. Its configuration is of kind models, whose verdicts read "met on the schematic" even
where the core is extracted, so the table gives them as met or missed.
``corners/crossings.py --document-only`` writes this page again from the same runs.
{summary} Every row that was missed or not measured stands in signoff/pending, and the
design review table gives its cause.

{results_table}
"""
    return text, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "4")))
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--bench", action="append", help="run only these benches")
    parser.add_argument("--document-only", action="store_true",
                        help="write the document from the runs already in --out")
    args = parser.parse_args(argv)

    out_dir = ROOT / args.out
    out_dir.mkdir(parents=True, exist_ok=True)
    jobs = [(block, bench, corner) for block, bench, corners in BENCHES for corner in corners
            if not args.bench or bench in args.bench]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(lambda job: run(job[1], job[2], out_dir, not args.document_only), jobs))
    results = [(block, bench, corner, table, error)
               for (block, bench, corner), (table, error) in zip(jobs, outcomes)]

    text, failures = document(results)
    (ROOT / args.doc).write_text(text)
    for failure in failures:
        print(f"no figure: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
