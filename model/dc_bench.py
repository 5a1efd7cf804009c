"""Model parameters from the transistors, and the model's DC transfer against theirs."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "model" / "dc_bench.sp"
MODEL = ROOT / "model" / "sense_model.sv"
TESTBENCH = ROOT / "model" / "dc_tb.sv"

CODES = (31, 32)
SENSE_MV = (0.0, 5.0, 10.0, 15.0, 20.0)
BITS = 6
GUARD_UV = 2.0

FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*(\S+)\s*=\s*({FLOAT})\s*$")
STEP_LINE = re.compile(r"^step (\S+)\s*$")


class BenchError(Exception):
    pass


# ngspice output

def check_log(text):
    """Stop on any error that ngspice reported, since it can exit 0 after one."""
    for line in text.splitlines():
        if line.startswith("OSDI(debug)"):
            continue
        lowered = line.lower()
        if "error" in lowered or "timestep too small" in lowered or "singular matrix" in lowered:
            raise BenchError(f"ngspice: {line.strip()}")


def parse_steps(text):
    """The "v(node) = value" lines that follow each "step NAME" line of a log. Other lines
    are ngspice's own notes."""
    steps = {}
    current = None
    for line in text.splitlines():
        match = STEP_LINE.match(line)
        if match:
            current = match.group(1)
            if current in steps:
                raise BenchError(f"step {current} printed twice")
            steps[current] = {}
            continue
        if current is None or not line.startswith("v("):
            continue
        match = VALUE_LINE.match(line)
        if not match:
            raise BenchError(f"step {current}: unreadable line: {line.strip()}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise BenchError(f"step {current}: {match.group(1)} is {value}")
        steps[current][match.group(1)] = value
    if "end" not in steps:
        raise BenchError("the deck did not reach its last step")
    return steps


def vector(steps, step, name):
    if step not in steps:
        raise BenchError(f"no step {step} in the log")
    if name not in steps[step]:
        raise BenchError(f"step {step}: no value of {name}")
    return steps[step][name]


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames. A complex
    vector has two columns of one name, which come back as one complex column."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path.name}: no data")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BenchError(f"{path.name} line {number}: {len(fields)} fields under {len(header)} names")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path.name} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path.name} line {number}: not finite")
        rows.append(row)
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise BenchError(f"{path.name}: {name} appears twice")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = [complex(row[index], row[index + 1]) for row in rows]
            index += 2
        else:
            columns[name] = [row[index] for row in rows]
            index += 1
    return columns


def column(table, name, path):
    if name not in table:
        raise BenchError(f"{path}: no column {name}")
    return table[name]


# Parameters

def residual(step_values, gain):
    """Vres at the OTA input: (OUT - VREF) / A - (V+ - V-)."""
    return ((step_values["v(out)"] - step_values["v(vref)"]) / gain
            - (step_values["v(xdut.inp)"] - step_values["v(xdut.inn)"]))


def open_loop_gain(ac):
    """|OUT| / |V+ - V-| at the lowest frequency, which must be in phase."""
    ratio = ac["v(out)"][0] / (ac["v(xdut.inp)"][0] - ac["v(xdut.inn)"][0])
    if ratio.real <= 0:
        raise BenchError(f"open-loop gain {ratio:.4g} is not positive at {ac['frequency'][0]:g} Hz")
    return abs(ratio)


def bandwidth(frequency, response):
    """First -3 dB frequency of a response against its low-frequency value, interpolated
    on logarithmic axes."""
    reference = abs(response[0])
    if reference == 0:
        raise BenchError("the closed-loop response is zero at the lowest frequency")
    level = reference / math.sqrt(2)
    for index in range(1, len(frequency)):
        low, high = abs(response[index - 1]), abs(response[index])
        if high < level <= low:
            share = math.log(low / level) / math.log(low / high)
            return math.exp(math.log(frequency[index - 1])
                            + share * math.log(frequency[index] / frequency[index - 1]))
    raise BenchError("the closed-loop response never falls 3 dB in the swept range")


def wake_fit(time, out, pd, threshold):
    """Delay and time constant of a delay-plus-first-order fit to OUT after PD falls,
    from the 50% time and the last time outside 1% of the step, the largest slope of OUT,
    and the wake-up time to within 1% of the final value."""
    if len(time) < 3:
        raise BenchError("wake-up transient too short")
    start = next((index for index in range(1, len(time))
                  if pd[index - 1] >= threshold > pd[index]), None)
    if start is None:
        raise BenchError("PD never falls in the wake-up transient")
    fall = time[start - 1] + (pd[start - 1] - threshold) / (pd[start - 1] - pd[start]) * (time[start] - time[start - 1])
    begin, final = out[start - 1], out[-1]
    if abs(final - begin) < 1e-3:
        raise BenchError("OUT does not move after PD falls")
    half = begin + 0.5 * (final - begin)
    rising = final > begin
    t50 = None
    for index in range(start, len(time)):
        if (out[index] >= half) == rising:
            t50 = time[index - 1] + (half - out[index - 1]) / (out[index] - out[index - 1]) * (time[index] - time[index - 1])
            break
    if t50 is None:
        raise BenchError("OUT never reaches half of its final value")
    settled = time[-1] - 0.1 * (time[-1] - fall)

    def last_outside(band):
        outside = [index for index in range(start, len(time)) if abs(out[index] - final) > band]
        if not outside or time[outside[-1] + 1] > settled:
            raise BenchError("OUT does not settle well before the end of the transient")
        return time[outside[-1] + 1]

    t99 = last_outside(0.01 * abs(final - begin))
    tau = (t99 - t50) / math.log(50)
    delay = t50 - fall - tau * math.log(2)
    slew = max(abs(out[index] - out[index - 1]) / (time[index] - time[index - 1])
               for index in range(start, len(time)) if time[index] > time[index - 1])
    return {"wake_delay_s": delay, "wake_tau_s": tau, "slew_v_per_s": slew,
            "wake_s": last_outside(0.01 * abs(final)) - fall}


def closed_loop_checked(steps, step, vdd, names):
    """The values of a closed-loop step, which must hold the OTA inputs together with OUT
    off the rails."""
    values = {name: vector(steps, step, name) for name in names}
    if abs(values["v(xdut.inp)"] - values["v(xdut.inn)"]) >= 0.03 or not 0.05 < values["v(out)"] < vdd - 0.05:
        raise BenchError(f"step {step}: the loop is not closed (OUT {values['v(out)']:.4f} V)")
    return values


def normal_network(table):
    """Gain, ratios and the network's offset at the OTA input from the first and last rows
    of a normal-mode sweep. The ratios are incremental, because a leakage current into the
    taps (ff_hot) makes a ratio from one point's voltages wrong everywhere else, and the
    offset keeps what that current adds."""
    first, last = 0, len(table["v(out)"]) - 1
    if last < 1:
        raise BenchError("the normal-mode sweep has fewer than two points")

    def change(name):
        return table[name][last] - table[name][first]

    plus, minus = change("v(xdut.inp)"), change("v(xdut.inn)")
    if plus == minus or change("v(sensep)") == plus or minus == change("v(sensen)"):
        raise BenchError("the normal-mode sweep does not move the network")
    gain = change("v(out)") / (plus - minus)
    if gain <= 0:
        raise BenchError(f"large-signal gain {gain:.4g} is not positive")
    ratio_p = (plus - change("v(vref)")) / (change("v(sensep)") - plus)
    ratio_n = (change("v(out)") - minus) / (minus - change("v(sensen)"))
    if not (1 < ratio_p < 100 and 1 < ratio_n < 100):
        raise BenchError(f"network ratios {ratio_p:.4g} and {ratio_n:.4g} are not those of the difference amplifier")

    row = {name: values[first] for name, values in table.items()}
    expected_plus = (ratio_p * row["v(sensep)"] + row["v(vref)"]) / (1 + ratio_p)
    expected_minus = (ratio_n * row["v(sensen)"] + row["v(out)"]) / (1 + ratio_n)
    offset = (row["v(xdut.inp)"] - expected_plus) - (row["v(xdut.inn)"] - expected_minus)
    return {"gain_ota": gain, "ratio_p": ratio_p, "ratio_n": ratio_n, "tap_offset_v": offset}


def measure(steps, ac, normal, wake, vdd):
    """Model parameters from the steps of one session, and the values that check it."""
    params, checks = {}, {}
    nodes = ("v(vref)", "v(out)", "v(xdut.inp)", "v(xdut.inn)", "v(xdut.tapp)", "v(xdut.tapn)")

    # normal mode at code 33
    for name in ("v(vref)", "v(sensep)", "v(sensen)", "v(out)", "v(xdut.inp)", "v(xdut.inn)"):
        column(normal, name, "normal_33")
    network = normal_network(normal)
    gain = network["gain_ota"]
    params.update(network)

    # closed-loop bandwidth, and the small-signal gain for the record
    for name in ("frequency", "v(out)", "v(xdut.inp)", "v(xdut.inn)", "v(sensep)", "v(sensen)"):
        column(ac, name, "ac.txt")
    checks["gain_ac"] = open_loop_gain(ac)
    closed = [out / (p - n) for out, p, n in zip(ac["v(out)"], ac["v(sensep)"], ac["v(sensen)"])]
    params["bandwidth_hz"] = bandwidth(ac["frequency"], closed)

    # calibration: offset at code 0, and each bit and HALF alone
    codes = [0] + [1 << bit for bit in range(BITS)] + [1 << BITS]
    cal = {code: residual(closed_loop_checked(steps, f"cal_{code}", vdd, nodes), gain) for code in codes}
    params["offset_v"] = cal[0]
    for bit in range(BITS):
        params[f"weight{bit}_v"] = cal[0] - cal[1 << bit]
    params["weight_half_v"] = cal[0] - cal[1 << BITS]

    # network in calibration, S_G ends, where the OTA inputs are close together
    middle = closed_loop_checked(steps, "cal_32", vdd, nodes)
    params["ratio_cal_p"] = (middle["v(vref)"] - middle["v(xdut.tapp)"]) / middle["v(xdut.tapp)"]
    params["ratio_cal_n"] = (middle["v(out)"] - middle["v(xdut.tapn)"]) / middle["v(xdut.tapn)"]

    # open loop at either end of the trim range
    rails = [vector(steps, f"open_{code}", "v(out)") for code in (0, (1 << BITS) - 1)]
    vref = vector(steps, "open_0", "v(vref)")
    if not (max(rails) > (vdd + vref) / 2 and min(rails) < vref / 4):
        raise BenchError(f"open-loop OUT at codes 0 and 63 is {rails[0]:.4f} V and {rails[1]:.4f} V, not at the rails")
    params["swing_high_v"] = max(rails)
    params["swing_low_v"] = min(rails)

    # wake-up
    for name in ("time", "v(out)", "v(pd)"):
        column(wake, name, "wake.txt")
    fit = wake_fit(wake["time"], wake["v(out)"], wake["v(pd)"], vdd / 2)
    params["wake_delay_s"] = fit["wake_delay_s"]
    params["wake_tau_s"] = fit["wake_tau_s"]
    params["slew_v_per_s"] = fit["slew_v_per_s"]
    checks["wake_s"] = fit["wake_s"]

    checks["offset_again_v"] = residual(closed_loop_checked(steps, "cal_again", vdd, nodes), gain)
    return params, checks


def transfer_points(tables):
    """Compared points: (SENSEP, SENSEN, VREF, code) and the transistors' OUT."""
    points, outs = [], []
    for code in CODES:
        table = tables[code]
        for name in ("v-sweep", "v(vref)", "v(sensep)", "v(sensen)", "v(out)", "v(xdut.inp)", "v(xdut.inn)"):
            column(table, name, f"transfer_{code}")
        sweep = [round(value * 1e3, 6) for value in table["v-sweep"]]
        if sweep != list(SENSE_MV):
            raise BenchError(f"transfer_{code}: swept {sweep} mV, not {list(SENSE_MV)}")
        for p, n, vref, out, inp, inn in zip(table["v(sensep)"], table["v(sensen)"], table["v(vref)"],
                                             table["v(out)"], table["v(xdut.inp)"], table["v(xdut.inn)"]):
            if abs(inp - inn) >= 0.03:
                raise BenchError(f"transfer_{code}: the loop is not closed (OUT {out:.4f} V)")
            points.append((p, n, vref, code))
            outs.append(out)
    return points, outs


# Model

def write_params(path, params):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} = {value:.12e}\n")


def write_points(path, points):
    with open(path, "w") as handle:
        for p, n, vref, code in points:
            handle.write(f"{p:.12e} {n:.12e} {vref:.12e} {code:d}\n")


def parse_model_output(text, count):
    """OUT of each point from the testbench's "point I out = V" lines."""
    values = {}
    total = None
    for line in text.splitlines():
        if "FATAL" in line or "ERROR" in line:
            raise BenchError(f"model: {line.strip()}")
        match = re.match(rf"^point (\d+) out = ({FLOAT})\s*$", line)
        if match:
            values[int(match.group(1))] = float(match.group(2))
            continue
        match = re.match(r"^points = (\d+)\s*$", line)
        if match:
            total = int(match.group(1))
    if total != count or sorted(values) != list(range(count)):
        raise BenchError(f"model gave {len(values)} of {count} points")
    result = [values[index] for index in range(count)]
    if not all(math.isfinite(value) for value in result):
        raise BenchError("model output is not finite")
    return result


def run_model(params_path, points_path, work, count):
    """Compile and run the DC testbench; OUT of each point."""
    binary = Path(work) / "dc_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(TESTBENCH)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stderr.strip() or compiled.stdout.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params_path}", f"+points={points_path}"],
                         capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    if ran.returncode != 0:
        reported = [line.strip() for line in output.splitlines() if "FATAL" in line or "ERROR" in line]
        raise BenchError(f"vvp exited {ran.returncode}: {reported[0] if reported else output.strip()[-200:]}")
    return parse_model_output(output, count)


def largest_error(model, transistors):
    """Largest |model - transistors| and its index."""
    if len(model) != len(transistors) or not model:
        raise BenchError(f"{len(model)} model points against {len(transistors)} transistor points")
    errors = [abs(a - b) for a, b in zip(model, transistors)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


def check_same_sample(first, again):
    """The offset at code 0 measured at the start and at the end of the session must agree,
    or the mismatch sample changed on the way."""
    if abs(first - again) > GUARD_UV * 1e-6:
        raise BenchError(f"the offset moved from {first * 1e6:.3f} uV to {again * 1e6:.3f} uV within the session")


# Session

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (the bench runs under signoff)")
    values = {name: os.environ[name] for name in names}
    values["PDK_ROOT"] = os.environ.get("PDK_ROOT", "/opt/pdk")
    values["ROOT"] = str(ROOT)
    return values


def write_deck(template, path, values):
    """The deck with its include paths filled in."""
    lines = []
    for line in template.splitlines():
        if line.lower().startswith(".include"):
            for name, value in values.items():
                line = line.replace(f"${name}", value)
            if "$" in line:
                raise BenchError(f"unresolved include: {line}")
        lines.append(line)
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    values = environment()
    work = Path(values["SIGNOFF_DIR"])
    vdd = float(values["SIGNOFF_VDD"])

    deck = work / "dc_bench.sp"
    write_deck(DECK.read_text(), deck, values)
    # stdout and stderr go to separate files, since their lines interleave mid-line
    with open(work / "ngspice.log", "w") as log, open(work / "ngspice.err", "w") as err:
        ran = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=log, stderr=err)
    text = (work / "ngspice.log").read_text(errors="replace")
    if ran.returncode != 0:
        raise BenchError(f"ngspice exited {ran.returncode}, see {work / 'ngspice.log'}")
    check_log(text)
    check_log((work / "ngspice.err").read_text(errors="replace"))
    steps = parse_steps(text)
    retries = len(re.findall(r"^retry ", text, re.MULTILINE))

    ac = read_table(work / "ac.txt")
    normal = read_table(work / "normal_33")
    wake = read_table(work / "wake.txt")
    params, checks = measure(steps, ac, normal, wake, vdd)
    tables = {code: read_table(work / f"transfer_{code}") for code in CODES}
    points, transistors = transfer_points(tables)

    print(f"offset_first_uv = {params['offset_v'] * 1e6:.3f}")
    print(f"offset_again_uv = {checks['offset_again_v'] * 1e6:.3f}")
    check_same_sample(params["offset_v"], checks["offset_again_v"])

    write_params(work / "model.params", params)
    write_points(work / "points.txt", points)
    model = run_model(work / "model.params", work / "points.txt", work, len(points))
    error, worst = largest_error(model, transistors)

    print("code  sense_mv  transistors_v  model_v  error_mv")
    for (p, n, _, code), out, fitted in zip(points, transistors, model):
        print(f"{code:4d}  {(p - n) * 1e3:8.3f}  {out:13.6f}  {fitted:7.6f}  {(fitted - out) * 1e3:8.4f}")

    span = sum(params[f"weight{bit}_v"] for bit in range(BITS))
    figures = {
        "dc_error_mv": error * 1e3,
        "worst_point": worst,
        "gain_ota": params["gain_ota"],
        "gain_ac": checks["gain_ac"],
        "offset_uv": params["offset_v"] * 1e6,
        "lsb_uv": span / ((1 << BITS) - 1) * 1e6,
        "span_mv": span * 1e3,
        "half_uv": params["weight_half_v"] * 1e6,
        "tap_offset_uv": params["tap_offset_v"] * 1e6,
        "ratio_p": params["ratio_p"],
        "ratio_n": params["ratio_n"],
        "ratio_cal_p": params["ratio_cal_p"],
        "ratio_cal_n": params["ratio_cal_n"],
        "bandwidth_khz": params["bandwidth_hz"] * 1e-3,
        "wake_delay_us": params["wake_delay_s"] * 1e6,
        "wake_tau_us": params["wake_tau_s"] * 1e6,
        "wake_us": checks["wake_s"] * 1e6,
        "slew_v_per_us": params["slew_v_per_s"] * 1e-6,
        "swing_high_v": params["swing_high_v"],
        "swing_low_v": params["swing_low_v"],
        "retries": retries,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # ngspice and Icarus as children, the arithmetic as this process
    cpu = sum(usage.ru_utime + usage.ru_stime
              for usage in (resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)))
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"dc_bench: {error}", file=sys.stderr)
        sys.exit(1)
