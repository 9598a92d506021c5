"""Writes the real-number model's parameters for one corner from the block runs' logs:
model_blocks.sp (trim, channel and series lines), model_compare.sp (compare lines), model_loop.sp (loop
lines) and model_cmp.sp (rk and decision lines). Every value comes from those runs, except the
temperature, which is the corner's."""
import argparse
import math
import sys

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
BITS = 6
CURRENTS = ["1u", "5u", "20u", "50u", "100u", "200u"]


def records(text, tag, fields):
    """rows of the lines that start with tag, each with the given number of numbers after it"""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise ValueError(f"garbled line: {line!r}")
        rows.append(words[1:])
    return rows


def number(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {word}")
    return value


def trim_fit(text, vt):
    """bit weights, centring weight, nf and the untrimmed offset, from the trim lines"""
    voff = {}
    gain = {}
    for code, centre, offset, ratio in records(text, "trim", 4):
        key = (int(code), int(centre))
        if key in voff:
            raise ValueError(f"trim point {key} given twice")
        voff[key] = number(offset)
        gain[key] = number(ratio)
    wanted = [(0, 0)] + [(1 << bit, 0) for bit in range(BITS)] + [(63, 0), (32, 1)]
    missing = [key for key in wanted if key not in voff]
    if missing:
        raise ValueError(f"trim points missing: {missing}")

    # vos - vtrim(code) = v(d) - v(c), with vtrim(0) = 0
    weights = [voff[(0, 0)] - voff[(1 << bit, 0)] for bit in range(BITS)]
    centre = voff[(32, 0)] - voff[(32, 1)]

    # ln(gain) = (vos - vtrim)/(nf vt), least squares over the codes
    codes = [0] + [1 << bit for bit in range(BITS)] + [63]
    x = [sum(weights[bit] for bit in range(BITS) if code >> bit & 1) for code in codes]
    y = [math.log(gain[(code, 0)]) for code in codes]
    mean_x = sum(x) / len(x)
    mean_y = sum(y) / len(y)
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / sum((a - mean_x) ** 2 for a in x)
    if slope >= 0:
        raise ValueError("the gain does not fall as vtrim rises")
    nf = -1 / (slope * vt)
    vos = (mean_y - slope * mean_x) * nf * vt
    residual = max(abs(math.exp(b - (vos - a) / (nf * vt)) - 1) for a, b in zip(x, y))
    return weights, centre, nf, vos, residual


def channel_tables(text):
    """pin currents and each channel's ratio against its value at 100 ua"""
    rows = records(text, "channel", 6)
    table = {}
    for channel, current, in1, in2, in3, gain in rows:
        key = (int(channel), current)
        if key in table:
            raise ValueError(f"channel point {key} given twice")
        table[key] = (number(in1), number(in2), number(in3), number(gain))
    missing = [(c, i) for c in (1, 2, 3) for i in CURRENTS if (c, i) not in table]
    if missing:
        raise ValueError(f"channel points missing: {missing}")

    currents = [table[(1, name)][0] for name in CURRENTS]
    for name, current in zip(CURRENTS, currents):
        for channel, pin in ((2, 1), (3, 2)):
            if abs(table[(channel, name)][pin] / current - 1) > 0.01:
                raise ValueError(f"channel {channel} at {name} ran at another current")
    reference = table[(1, "100u")][3]
    ratio1 = [table[(1, name)][3] / reference for name in CURRENTS]
    ratio2 = [table[(2, name)][3] / reference for name in CURRENTS]
    # iin2 and iin3 move together, so the third sweep gives ratio2/ratio3
    ratio3 = [r2 * reference / table[(3, name)][3] for r2, name in zip(ratio2, CURRENTS)]
    return currents, ratio1, ratio2, ratio3, reference


def channel_ratio(currents, ratios, current):
    """the model's interpolation: linear in ln(i) between the table points, held beyond them"""
    if current <= currents[0]:
        return ratios[0]
    for k in range(1, len(currents)):
        if current <= currents[k]:
            position = math.log(current / currents[k - 1]) / math.log(currents[k] / currents[k - 1])
            return ratios[k - 1] + position * (ratios[k] - ratios[k - 1])
    return ratios[-1]


def series_fit(text, tables, nf, vt):
    """the quad's effective series resistance, from points where (iin1 - iin3)(1 - iin2/iin3) is large,
    after the channel ratios and the gain at 100 ua are divided out, by least squares through zero"""
    currents, ratio1, ratio2, ratio3, reference = tables
    rows = records(text, "series", 5)
    if len(rows) < 2:
        raise ValueError("fewer than two series points")
    numerator = denominator = 0.0
    for _, in1, in2, in3, gain in rows:
        in1, in2, in3, gain = (number(word) for word in (in1, in2, in3, gain))
        if min(in1, in2, in3, gain) <= 0:
            raise ValueError("a series point holds a current or gain that is not positive")
        predicted = reference * channel_ratio(currents, ratio1, in1) * channel_ratio(currents, ratio2, in2) \
            / channel_ratio(currents, ratio3, in3)
        term = math.log(gain / predicted) * nf * vt
        drive = (in1 - in3) * (1 - in2 / in3)
        numerator += term * drive
        denominator += drive * drive
    if denominator == 0:
        raise ValueError("the series points have no series term")
    return numerator / denominator


def loop_figures(text):
    found = {mode: (number(fc), number(pm)) for mode, fc, pm in records(text, "loop", 3)}
    for mode in ("normal", "reference"):
        if mode not in found:
            raise ValueError(f"loop point {mode} missing")
        if found[mode][0] <= 0:
            raise ValueError(f"loop point {mode} has no crossover")
    return found["normal"], found["reference"]


def comparator(text):
    """r_k, and the threshold voltage k - kref halfway between the last low and the first high decision"""
    rk = [number(value) for (value,) in records(text, "rk", 1)]
    if len(rk) != 1 or rk[0] <= 0:
        raise ValueError("r_k missing or not positive")
    decisions = [(int(n), number(bit), number(vdiff)) for n, bit, vdiff in records(text, "decision", 3)]
    if [n for n, _, _ in decisions] != list(range(1, len(decisions) + 1)) or len(decisions) < 5:
        raise ValueError("decisions missing or out of order")
    for _, bit, _ in decisions:
        if 0.1 < bit < 0.9:
            raise ValueError("a decision is neither high nor low")
    high = [bit > 0.5 for _, bit, _ in decisions]

    # the first two decisions see +1 ua, the third -1 ua, then the ramp rises
    if not (high[0] and high[1] and not high[2]):
        raise ValueError("the comparator failed its +1 ua and -1 ua decisions")
    ramp = decisions[3:]
    flips = [k for k in range(1, len(ramp)) if high[3 + k] != high[3 + k - 1]]
    if len(flips) != 1 or high[3] or not high[-1]:
        raise ValueError("the ramp does not cross the threshold exactly once")
    k = flips[0]
    return rk[0], (ramp[k - 1][2] + ramp[k][2]) / 2


def vtrim(weights, code):
    return sum(weights[bit] for bit in range(BITS) if code >> bit & 1)


def compare_points(text):
    points = [(int(number(code)), number(vk)) for code, vk in records(text, "compare", 2)]
    if len(points) < 2 or len({code for code, _ in points}) != len(points):
        raise ValueError("compare points missing or repeated")
    return points


def solve_reference(points, weights, nf, vos, vt, rk, iref):
    """ref_ratio and sink_ratio from v(k) - v(kref) on the reference at the codes around the
    decision, by least squares on ik/iref = ref_ratio*exp((vos - vtrim)/(nf vt)) - sink_ratio"""
    x = [math.exp((vos - vtrim(weights, code)) / (nf * vt)) for code, _ in points]
    y = [vk / rk / iref for _, vk in points]
    mean_x = sum(x) / len(x)
    mean_y = sum(y) / len(y)
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / sum((a - mean_x) ** 2 for a in x)
    if slope <= 0:
        raise ValueError("the current at k does not rise with the gain")
    return slope, slope * mean_x - mean_y


def predicted_code(weights, nf, vos, vt):
    """the code that the search should end on if the reference path had no error:
    the largest code whose gain is at most 1"""
    below = [code for code in range(1 << BITS) if vos - vtrim(weights, code) <= 0]
    return max(below) if below else 0


def read(path):
    with open(path) as log:
        return log.read()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("blocks")
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--centre", action="store_true", help="print the predicted code and stop")
    parser.add_argument("--compare")
    parser.add_argument("--loop")
    parser.add_argument("--cmp")
    parser.add_argument("--output")
    parser.add_argument("--iref", type=float, default=50e-6)
    args = parser.parse_args()

    vt = BOLTZMANN * (args.temp + 273.15) / CHARGE
    blocks = read(args.blocks)
    weights, centre, nf, vos, residual = trim_fit(blocks, vt)
    if args.centre:
        print(predicted_code(weights, nf, vos, vt))
        return
    if not (args.compare and args.loop and args.cmp and args.output):
        raise ValueError("--compare, --loop, --cmp and --output are needed")

    tables = channel_tables(blocks)
    currents, ratio1, ratio2, ratio3, _ = tables
    series = series_fit(blocks, tables, nf, vt)
    (fc, pm), (fc_cal, pm_cal) = loop_figures(read(args.loop))
    rk, threshold = comparator(read(args.cmp))
    points = compare_points(read(args.compare))
    ref_ratio, sink_ratio = solve_reference(points, weights, nf, vos, vt, rk, args.iref)

    values = {"temp_c": args.temp, "nf": nf, "vos_v": vos, "centre_v": centre, "series_ohm": series}
    values.update({f"trim_v_{bit}": weight for bit, weight in enumerate(weights)})
    values.update({f"table_a_{k}": current for k, current in enumerate(currents)})
    for channel, ratios in ((1, ratio1), (2, ratio2), (3, ratio3)):
        values.update({f"ratio{channel}_{k}": ratio for k, ratio in enumerate(ratios)})
    values.update({"loop_fc_hz": fc, "loop_pm_deg": pm, "loop_fc_cal_hz": fc_cal, "loop_pm_cal_deg": pm_cal})
    values.update({"ref_ratio": ref_ratio, "sink_ratio": sink_ratio, "rk_ohm": rk, "cmp_offset_v": threshold})
    with open(args.output, "w") as out:
        out.writelines(f"{name} = {value:.9g}\n" for name, value in values.items())
    print(f"trim_fit_residual_pct = {100 * residual:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, ZeroDivisionError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        sys.exit(1)
