"""Datasheet curves, drawn from runs of the benches at the nominal sample of each corner."""

import argparse
import csv
import os
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/sense.toml"
RUNS = ROOT / "build" / "curves"
OUT = ROOT / "doc" / "curves"
CORNERS = ("tt", "ss_cold", "ff_hot")
SUPPLY = {corner["name"]: corner["vdd"]
          for corner in tomllib.loads((ROOT / "signoff" / "sense.limits.toml").read_text())["corner"]}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# control lines added to each bench's own deck, which signoff has already assembled
EXTRA = {
    "transfer": "dc vshunt 0 0.02 0.0005\nwrdata curve.txt v(sensep)-v(sensen) v(out) v(vref)",
    "wakeup": "wrdata curve.txt v(out) v(out_low) v(out_high)",
    "loop": "wrdata curve.txt loop_db loop_phase",
    "calibrate": "wrdata curve.txt v(out) v(vref) v(cmpclk) v(open) v(done) v(trim5) v(trim4) v(trim3)",
}


def simulate(bench, corners, jobs, replot=False):
    """Run the bench through signoff, then again with the curve lines; return each corner's columns."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(corners, pool.map(lambda corner: simulate_corner(bench, corner, replot), corners)))


def simulate_corner(bench, corner, replot):
    # Each corner runs alone at its own supply, so that a bench whose rows set the supply
    # (the gain at both ends of the range) still gives one run at the corner itself.
    folder = RUNS / bench / corner
    if replot:
        return columns(only_run(folder, bench) / "curve.txt")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"vdd={SUPPLY[corner]}",
               "--samples", "0", "--out", str(folder), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    run = only_run(folder, bench)
    deck = (run / "run.sp").read_text()
    lines = "set num_threads=1\n" + EXTRA[bench]
    if "\n.endc" in deck.lower():
        position = deck.lower().rindex("\n.endc")
        deck = deck[:position] + "\n" + lines + deck[position:]
    else:
        position = deck.lower().rindex("\n.end")
        deck = deck[:position] + "\n.control\nrun\n" + lines + "\n.endc" + deck[position:]
    (run / "curve.sp").write_text(deck)
    (run / "curve.txt").unlink(missing_ok=True)
    # the kit's OSDI models load from the start-up file that signoff wrote for its run
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder / "spice")}
    result = subprocess.run(["ngspice", "-b", "curve.sp"], cwd=run, env=environment, capture_output=True, text=True)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors or not (run / "curve.txt").exists():
        raise RuntimeError(f"{run / 'curve.sp'}: ngspice exited {result.returncode} {errors[:2]}")
    return columns(run / "curve.txt")


def only_run(folder, bench):
    runs = sorted(path for path in (folder / "spec" / bench).iterdir() if path.is_dir())
    if len(runs) != 1:
        raise RuntimeError(f"{folder}: {len(runs)} runs of {bench}, one expected")
    return runs[0]


def columns(path):
    """wrdata writes a scale column ahead of every vector; keep the first scale and the values."""
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise RuntimeError(f"{path} is empty")
    width = len(rows[0])
    if width % 2 or any(len(row) != width for row in rows):
        raise RuntimeError(f"{path}: rows of {width} columns are not scale and value pairs")
    return [[row[0] for row in rows]] + [[row[index] for row in rows] for index in range(1, width, 2)]


def transfer(curves):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, (_, sense, out, vref) in curves.items():
        millivolts = [1000 * value for value in sense]
        upper.plot(millivolts, out, color=COLOURS[corner], label=corner)
        points = [(s, o) for s, o in zip(sense, out) if s > 1e-3]
        error = [100 * ((o - out[0]) / (20 * (s - sense[0])) - 1) for s, o in points]
        lower.plot([1000 * s for s, _ in points], error, color=COLOURS[corner], label=corner)
    upper.set_ylabel("OUT (V), code 32")
    lower.set_ylabel("gain error (%)")
    lower.set_xlabel("Vsense (mV)")
    upper.legend()
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    save(figure, "transfer.png")


def wakeup(curves):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, (time, middle, low, high) in curves.items():
        microseconds = [1e6 * value for value in time]
        axis.plot(microseconds, middle, color=COLOURS[corner], label=f"{corner}, calibrated")
        axis.plot(microseconds, low, color=COLOURS[corner], linestyle="--", linewidth=0.8)
        axis.plot(microseconds, high, color=COLOURS[corner], linestyle=":", linewidth=0.8)
    axis.set_xlim(1.5, 6)
    axis.set_xlabel("time (us), PD falls at 2 us")
    axis.set_ylabel("OUT (V), 10 mV in")
    axis.set_title("Wake-up at the calibrated code (solid), 0 (dashed) and 63 (dotted)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, "wakeup.png")


def loop(curves):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, (frequency, gain, phase) in curves.items():
        upper.semilogx(frequency, gain, color=COLOURS[corner], label=corner)
        lower.semilogx(frequency, phase, color=COLOURS[corner], label=corner)
    upper.axhline(0, color="black", linewidth=0.6)
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("loop phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend()
    for axis in (upper, lower):
        axis.grid(True, which="both", alpha=0.3)
    save(figure, "loop.png")


def calibration(curves):
    time, out, vref, strobe, opened, done, bit5, bit4, bit3 = curves["tt"]
    microseconds = [1e6 * value for value in time]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[2, 1])
    upper.plot(microseconds, out, label="OUT")
    upper.plot(microseconds, vref, color="black", linewidth=0.6, label="VREF")
    upper.set_ylabel("V")
    upper.set_ylim(0, 1.25)
    upper.legend(fontsize=8)
    for offset, (name, values) in enumerate((("CMPCLK", strobe), ("OPEN", opened), ("TRIM5", bit5),
                                             ("TRIM4", bit4), ("TRIM3", bit3), ("DONE", done))):
        lower.plot(microseconds, [value / 1.2 * 0.8 + 1.1 * offset for value in values], linewidth=0.8)
        lower.text(-0.5, 1.1 * offset + 0.2, name, fontsize=7, ha="right")
    lower.set_yticks([])
    lower.set_xlabel("time (us), supply ramp from 0, 10 mV on the shunt, 0 mV from 22 us")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    save(figure, "calibration.png")


def offsets(transistors, model):
    """Histograms of the calibrated offset, transistors and model, from the two records."""
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), sharey=False)
    for axis, (title, path) in zip(axes, (("transistors", transistors), ("model", model))):
        values = {}
        with open(path) as handle:
            for row in csv.DictReader(line for line in handle if not line.startswith("#")):
                values.setdefault(row["corner"], []).append(float(row["offset_uv"]))
        if not values:
            raise RuntimeError(f"{path} holds no offsets")
        for corner in CORNERS:
            axis.hist(values.get(corner, []), bins=20, range=(-250, 250), histtype="step",
                      color=COLOURS[corner], label=f"{corner} ({len(values.get(corner, []))})")
        axis.axvline(-250, color="black", linewidth=0.6)
        axis.axvline(250, color="black", linewidth=0.6)
        axis.set_xlabel("calibrated offset (uV)")
        axis.set_title(title, fontsize=9)
        axis.legend(fontsize=7)
    save(figure, "offset.png")


def save(figure, name):
    OUT.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--transistor-offsets", default="doc/offset_record.csv")
    parser.add_argument("--model-offsets", default="doc/model_record.csv")
    parser.add_argument("--only", nargs="*", help="transfer wakeup loop calibrate offset")
    parser.add_argument("--replot", action="store_true", help="draw again from the last runs in build/curves")
    args = parser.parse_args()
    chosen = set(args.only or ("transfer", "wakeup", "loop", "calibrate", "offset"))
    if "transfer" in chosen:
        transfer(simulate("transfer", CORNERS, args.jobs, args.replot))
    if "wakeup" in chosen:
        wakeup(simulate("wakeup", CORNERS, args.jobs, args.replot))
    if "loop" in chosen:
        loop(simulate("loop", CORNERS, args.jobs, args.replot))
    if "calibrate" in chosen:
        calibration(simulate("calibrate", ("tt",), args.jobs, args.replot))
    if "offset" in chosen:
        offsets(ROOT / args.transistor_offsets, ROOT / args.model_offsets)


if __name__ == "__main__":
    main()
