"""Whole-circuit records outside CI, a 100 us supply ramp and a PD pulse during the search,
written to doc/records.rst."""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crossings import read_table, rst_table
from offset_record import read_figures

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "corners/records.toml"
COMMAND = "make records"
SAMPLES = 2

# one signoff sim a line: bench, corner, mismatch samples besides the nominal run
PLAN = [
    ("slow_ramp", "ss_cold", SAMPLES),
    ("slow_ramp", "ff_hot", SAMPLES),
    ("pd_pulse", "ss_cold", SAMPLES),
    ("pd_pulse", "ff_hot", SAMPLES),
    ("calibrate", "ss_cold", SAMPLES),
    ("calibrate", "ff_hot", SAMPLES),
    ("pd_pulse", "tt", 0),
    ("calibrate", "tt", 0),
]

FIGURES = {
    "slow_ramp": ["rstn_release_us", "rstn_vdd", "pd_fall", "vdd_at_pd", "done_us", "done_from_pd_us",
                  "code", "offset_signed_uv", "offset_uv", "out_error_mv"],
    "pd_pulse": ["pulse_into_integrate_ns", "pulse_width_ns", "code_cut", "code_restart",
                 "bits_after_pulse", "done_us", "code", "offset_signed_uv", "offset_uv", "out_error_mv"],
    "calibrate": ["done_us", "code", "offset_signed_uv", "offset_uv", "out_error_mv"],
}
CPU_LINE = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


def read_run(log, names):
    """Figures and ngspice's analysis time from one run's log; every name must be there."""
    values, cpu = read_figures(log, names), None
    for line in Path(log).read_text(errors="replace").splitlines():
        match = CPU_LINE.match(line.strip())
        if match:
            cpu = float(match[1])
    if cpu is None:
        raise ValueError(f"{log}: no analysis time, so the run did not finish")
    return values, cpu


def run_folders(folder, bench, corner, samples):
    """The nominal run and each sample's, in that order, as (sample, folder)."""
    runs = [(0, folder / "spec" / bench / corner)]
    runs += [(sample, folder / "spec" / bench / f"{corner}_sample_{sample}") for sample in range(1, samples + 1)]
    return runs


def simulate(bench, corner, samples, out_dir):
    folder = out_dir / f"{bench}.{corner}"
    log = out_dir / f"{bench}.{corner}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples),
               "-j", "1", "--out", str(folder)]
    start = time.monotonic()
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    print(f"{bench} at {corner}: signoff sim exited {status} after {time.monotonic() - start:.0f} s",
          file=sys.stderr)


def collect(bench, corner, samples, out_dir):
    """Figures of every run of one line of PLAN, and the rows that signoff judged on them."""
    folder = out_dir / f"{bench}.{corner}"
    log = (out_dir / f"{bench}.{corner}.log").relative_to(ROOT)
    runs, errors = {}, []
    for sample, run_folder in run_folders(folder, bench, corner, samples):
        try:
            runs[sample] = read_run(run_folder / "run.log", FIGURES[bench])
        except (OSError, ValueError) as error:
            errors.append(f"{bench} at {corner}, sample {sample}: {error}")
    table = folder / "spec" / "table.md"
    try:
        rows = read_table(table)
    except (OSError, ValueError) as error:
        rows = []
        errors.append(f"{bench} at {corner}: no verdicts ({error}), see {log}")
    return runs, rows, errors


def number(value, digits):
    return f"{value:.{digits}f}"


def sample_name(sample):
    return "nominal" if sample == 0 else str(sample)


def reference(results, corner, sample):
    """Code and signed offset of the calibrate run at the same corner and sample."""
    runs = results.get(("calibrate", corner), ({}, [], []))[0]
    if sample not in runs:
        return "not run", "not run"
    values = runs[sample][0]
    return str(int(values["code"])), number(values["offset_signed_uv"], 1)


def slow_ramp_table(results):
    rows = []
    for (bench, corner), (runs, _, _) in results.items():
        if bench != "slow_ramp":
            continue
        for sample, (values, cpu) in sorted(runs.items()):
            plain_code, plain_offset = reference(results, corner, sample)
            rows.append([corner, sample_name(sample),
                         number(values["rstn_release_us"], 2), number(values["rstn_vdd"], 3),
                         number(values["pd_fall"] * 1e6, 2), number(values["vdd_at_pd"], 3),
                         number(values["done_us"], 2), number(values["done_from_pd_us"], 2),
                         str(int(values["code"])), plain_code, number(values["offset_signed_uv"], 1),
                         plain_offset, number(values["out_error_mv"], 2), number(cpu / 60, 1)])
    return rst_table(["Corner", "Sample", "RSTN (us)", "VDD at RSTN (V)", "PD falls (us)", "VDD at PD (V)",
                      "DONE (us)", "DONE after PD (us)", "Code", "Code, 1 us ramp", "Offset (uV)",
                      "Offset, 1 us ramp (uV)", "OUT error (mV)", "CPU (min)"], rows)


def pd_pulse_table(results):
    rows = []
    for (bench, corner), (runs, _, _) in results.items():
        if bench != "pd_pulse":
            continue
        for sample, (values, cpu) in sorted(runs.items()):
            plain_code, plain_offset = reference(results, corner, sample)
            rows.append([corner, sample_name(sample), number(values["pulse_into_integrate_ns"], 0),
                         str(int(values["code_cut"])), str(int(values["code_restart"])),
                         str(int(values["bits_after_pulse"])), number(values["done_us"], 2),
                         str(int(values["code"])), plain_code, number(values["offset_signed_uv"], 1),
                         plain_offset, number(values["out_error_mv"], 2), number(cpu / 60, 1)])
    return rst_table(["Corner", "Sample", "Pulse into integrate (ns)", "Code cut", "First trial after",
                      "Bits after", "DONE (us)", "Code", "Code without pulse", "Offset (uV)",
                      "Offset without pulse (uV)", "OUT error (mV)", "CPU (min)"], rows)


def calibrate_cpu(results):
    times = [cpu for (bench, _), (runs, _, _) in results.items() if bench == "calibrate"
             for _, cpu in runs.values()]
    if not times:
        return "no calibrate run finished"
    return f"{min(times) / 60:.1f} to {max(times) / 60:.1f} minutes"


def verdict_table(results):
    """Rows of the two record benches. The calibrate runs are there for their codes, and under
    --corner signoff holds every row to the corner given, the typical-corner row too."""
    rows = []
    for (bench, corner), (_, table, _) in results.items():
        if bench == "calibrate":
            continue
        for row in table:
            status = row["Status"].replace(" on the schematic", "")
            rows.append([bench, row.get("Where") or corner, row["Row"], f"{row['Worst']} {row['Unit']}".strip(),
                         row["Limit"], status])
    return rst_table(["Bench", "Where", "Row", "Figure", "Limit", "Met"], rows), rows


def document(results, samples):
    verdicts, rows = verdict_table(results)
    missed = [row for row in rows if row[5].startswith("missed")]
    unmeasured = [row for row in rows if row[5] == "not measured"]
    errors = [error for _, _, run_errors in results.values() for error in run_errors]
    summary = (f"Of {len(rows)} rows, {len(missed)} were missed and {len(unmeasured)} not measured, "
               f"and {len(errors)} runs or tables could not be read.")
    sampled = {1: "sample 1", 2: "samples 1 and 2"}.get(samples, f"samples 1 to {samples}")
    text = f""".. Generated by corners/records.py ({COMMAND}) from the runs in build/records. Do not edit.

Whole-circuit records
=====================

Two cases of the calibration are too long for CI and run here, on the whole front end with the
SAR logic co-simulated, the amplifier core extracted from its layout and the other blocks as
schematics. Each ran at ss_cold and ff_hot, at the nominal sample and at mismatch
{sampled}, and the pulse case also at tt without mismatch. The offset is read after DONE
with 0 mV on the shunt and referred to the sense input, and the OUT error is taken at 10 mV
against 20 x 10 mV + VREF, as in the calibrate bench. The limits are those of the calibrate
rows: DONE within 20 us of the start of a 1 us ramp, an offset of at most 250 uV and an OUT
error of at most 8 mV.

Slow supply ramp
----------------

The supply ramps to its corner value in 100 us, and PD is held high until VDD reaches 1.08 V,
the low end of its range, which is the end of the ramp at ss_cold and 81.8 us into it at ff_hot.
At ss_cold the search then runs on a settled supply. At ff_hot VDD goes on rising through the
whole search and reaches 1.32 V only at 100 us, so the search runs inside the range but not on
a settled supply. DONE is counted both from the start of the ramp and from PD falling, and
the latter is held to 19 us, the 20 us budget less its 1 us ramp term. The reset's release is
RSTN rising through half of VDD. The code and offset on the 1 us ramp come from the calibrate
bench at the same corner and sample, which draws the same mismatch because its netlist holds
the same devices in the same order.

{slow_ramp_table(results)}

PD pulse during the search
--------------------------

The supply ramps in 1 us as in the calibrate bench, and PD is pulsed high for 300 ns starting
100 ns after OPEN first rises, which is inside bit 5's integrate cycle and ahead of the
comparator strobe at mid-cycle. The pulse is timed from OPEN rather than placed at a fixed time
because the reset releases a clock cycle later at ss_cold than at tt. The search must start
again from the MSB when PD falls, so the first trial code after the pulse must be 32 and six
bits must follow until DONE. The code and offset without the pulse come from the calibrate
bench at the same corner and sample.

{pd_pulse_table(results)}

A calibrate run took {calibrate_cpu(results)} of CPU time. The CPU times are ngspice's analysis
times, one core a run.

Verdicts
--------

The rows below were judged by signoff on the runs of the two record benches. Rows without
samples are judged at the nominal run and the mismatch rows at {sampled}, where the
figure is the worst of them. The configuration is of kind models, whose verdicts read "met on the
schematic" even where the core is extracted, so the table gives them as met or missed.
{summary}

{verdicts}

The runs were made by ``{COMMAND}`` (corners/records.py), which runs
``signoff sim {CONFIG} BENCH --corner CORNER --samples N -j 1`` for each bench and
corner, two at a time. ``corners/records.py --document-only`` writes this page again from the
same runs.
"""
    failures = errors + [f"{row[0]} at {row[1]}: {row[2]} not measured" for row in unmeasured]
    return text, failures, [f"{row[0]} at {row[1]}: {row[2]} {row[5]}" for row in missed]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--doc", default="doc/records.rst")
    parser.add_argument("--document-only", action="store_true",
                        help="write the document from the runs already in --out")
    args = parser.parse_args(argv)

    out_dir = ROOT / args.out
    out_dir.mkdir(parents=True, exist_ok=True)
    if not args.document_only:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda line: simulate(*line, out_dir), PLAN))

    results = {(bench, corner): collect(bench, corner, samples, out_dir) for bench, corner, samples in PLAN}
    text, failures, missed = document(results, SAMPLES)
    (ROOT / args.doc).write_text(text)
    for row in missed:
        print(f"missed: {row}", file=sys.stderr)
    for failure in failures:
        print(f"no figure: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
