"""Calibrated offset over many mismatch samples a corner, written to doc/offset_record.rst."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from crossings import rst_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sense.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
LIMIT_UV = 250.0
FIGURES = ("offset_signed_uv", "offset_uv", "code", "done_us")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")


def read_figures(log, names=FIGURES):
    """Figures from one ngspice log; every one of names must be there."""
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1].lower() in names:
            values[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    return values


def statistics(values):
    """Mean, sample sigma and the value of largest magnitude."""
    if len(values) < 2:
        raise ValueError("at least two samples are needed for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(values, key=abs)
    return mean, sigma, worst


def run_corner(corner, samples, jobs, out_dir, simulate=True):
    folder = out_dir / corner
    log = out_dir / f"{corner}.log"
    command = ["signoff", "sim", CONFIG, "calibrate", "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(folder)]
    status = 0
    if simulate:
        with open(log, "w") as handle:
            status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    runs = sorted((folder / "spec" / "calibrate").glob(f"{corner}_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if status != 0 or len(runs) != samples:
        raise RuntimeError(f"{corner}: signoff sim exited {status} with {len(runs)} of {samples} samples, "
                           f"see {log.relative_to(ROOT)}")
    return [read_figures(run / "run.log") for run in runs]


def document(records, samples):
    rows = []
    for corner, figures in records.items():
        signed = [figure["offset_signed_uv"] for figure in figures]
        mean, sigma, worst = statistics(signed)
        bound = abs(mean) + 3 * sigma
        codes = [int(figure["code"]) for figure in figures]
        done = max(figure["done_us"] for figure in figures)
        rows.append([corner, len(signed), f"{mean:.1f}", f"{sigma:.1f}", f"{worst:.1f}", f"{bound:.1f}",
                     f"{LIMIT_UV - max(abs(worst), bound):.1f}", f"{min(codes)} to {max(codes)}", f"{done:.2f}"])
    table = rst_table(["Corner", "Samples", "Mean (uV)", "Sigma (uV)", "Worst (uV)", "abs(mean) + 3 sigma (uV)",
                       "Margin to 250 uV", "Codes", "Latest DONE (us)"], rows)
    return f"""Calibrated offset record
========================

The whole front end calibrates itself from a 1 us supply ramp with the SAR logic
co-simulated, and the offset is read at OUT after DONE with 0 mV on the shunt, referred to the
sense input (OUT minus VREF, over 20). Each corner ran {samples} fixed-seed mismatch samples,
with the amplifier core extracted from its layout and the other blocks as schematics. The
offset limit is 250 uV at every corner, and the margin below is taken from the larger of the
worst sample and abs(mean) + 3 sigma.

{table}

The record was written by ``make offset-record`` (corners/offset_record.py), which runs
``signoff sim {CONFIG} calibrate --corner CORNER --samples {samples}`` and reads the signed
offset, the final code and the DONE time from each sample's ngspice log.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "6")))
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--out", default="build/offset_record")
    parser.add_argument("--doc", default="doc/offset_record.rst")
    parser.add_argument("--csv", default="doc/offset_record.csv")
    parser.add_argument("--document-only", action="store_true",
                        help="read the runs already in --out and simulate nothing")
    args = parser.parse_args(argv)

    out_dir = ROOT / args.out
    out_dir.mkdir(parents=True, exist_ok=True)
    records = {}
    for corner in args.corner or CORNERS:
        records[corner] = run_corner(corner, args.samples, args.jobs, out_dir, not args.document_only)
    (ROOT / args.doc).write_text(document(records, args.samples))
    (ROOT / args.csv).write_text(samples_csv(records))
    return 0


def samples_csv(records):
    """One row a sample, for the datasheet's offset histogram."""
    lines = ["# Generated by corners/offset_record.py from the calibrate runs of the offset record",
             "corner,sample,offset_uv,code"]
    for corner, figures in records.items():
        for sample, figure in enumerate(figures, 1):
            lines.append(f"{corner},{sample},{figure['offset_signed_uv']:.2f},{int(figure['code'])}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
