"""Writes the parameters of the variant's rectifier and steering models for one corner from their block
runs: model4q_rect.sp (rect lines and the ramp's samples) and model4q_steer.sp (steer lines)."""
import argparse
import math
import sys

import numpy as np

CURRENTS = [1e-6, 5e-6, 20e-6, 50e-6, 100e-6, 200e-6]
# the share of the input that the output must reach for a half to count as conducting, and an input
# well past every crossing seen
CONDUCTING = 0.5
SETTLED = 1e-6


def number(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {word}")
    return value


def records(text, tag, fields):
    """rows of the lines that start with tag, each with the given number of numbers after it"""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise ValueError(f"garbled line: {line!r}")
        rows.append([number(word) for word in words[1:]])
    return rows


def nearest(rows, current, column=0):
    """the row run at the given current, within 1%"""
    found = [row for row in rows if abs(row[column] / current - 1) < 0.01]
    if len(found) != 1:
        raise ValueError(f"expected one point at {current:g} A, found {len(found)}")
    return found[0]


def rect_tables(text):
    """input magnitudes and out/|pin| for each sign"""
    rows = records(text, "rect", 3)
    table, positive, negative = [], [], []
    for current in CURRENTS:
        pin, out, _ = nearest(rows, current)
        back, out_back, _ = nearest(rows, -current)
        if out <= 0 or out_back <= 0:
            raise ValueError(f"the rectifier gives no output at ±{current:g} A")
        table.append(pin)
        positive.append(out / pin)
        negative.append(out_back / -back)
    if len(rows) != 2 * len(CURRENTS):
        raise ValueError("rect points repeated or out of the table")
    return table, positive, negative


def load_ramp(path):
    """time, input, output and sign level from wrdata's time and value pairs"""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6 or data.shape[0] < 100:
        raise ValueError(f"{path}: expected at least 100 rows of three time and value pairs")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not a finite number")
    if not (np.array_equal(data[:, 0], data[:, 2]) and np.array_equal(data[:, 0], data[:, 4])):
        raise ValueError(f"{path}: the columns are not on one time base")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def sign_trips(pin, level, vdd):
    """the input at which s first rises, going negative, and at which it last falls, going positive,
    and the count of its edges; a comparator that chatters at its trip has more than two"""
    high = level > vdd / 2
    edges = np.flatnonzero(high[1:] != high[:-1]) + 1
    lowest = int(np.argmin(pin))
    if len(edges) < 2 or high[0] or high[-1] or not high[lowest]:
        raise ValueError("the sign is not low at the ramp's ends and high at its lowest point")
    on, off = pin[edges[0]], pin[edges[-1]]
    if on >= off:
        raise ValueError("the sign comparator has no hysteresis in the right sense")
    return on, off, len(edges)


def crossing_constants(time, pin, out):
    """C_pin V_gap / w_u for each half: the double integral of the input from its zero crossing to the
    moment the new half conducts. The previous half's mirror still decays for some microseconds after
    the crossing, so the new half is taken to start at the output's least value before the input
    reaches SETTLED, and to conduct once the output is back at CONDUCTING of the input."""
    sides = np.sign(pin)
    zeros = np.flatnonzero((sides[1:] != sides[:-1]) & (sides[1:] != 0)) + 1
    if len(zeros) != 2:
        raise ValueError(f"expected two zero crossings of the input, found {len(zeros)}")
    found = {}
    for start, stop in zip(zeros, [zeros[1], len(time)]):
        side = int(sides[start])
        settled = np.flatnonzero(np.abs(pin[start:stop]) >= SETTLED)
        if len(settled) == 0:
            raise ValueError(f"the input does not reach {SETTLED:g} A after a zero crossing")
        end = start + settled[0]
        least = start + int(np.argmin(out[start:end]))
        conducting = np.flatnonzero(out[least:end] >= CONDUCTING * np.abs(pin[least:end]))
        if len(conducting) == 0:
            raise ValueError("a half does not conduct after the zero crossing")
        on = least + conducting[0]
        step = np.diff(time[start - 1:on + 1])
        magnitude = np.abs(pin[start - 1:on + 1])
        charge = np.concatenate([[0.0], np.cumsum(step * (magnitude[1:] + magnitude[:-1]) / 2)])
        if side in found:
            raise ValueError("the input crosses zero twice in one sense")
        found[side] = np.sum(step * (charge[1:] + charge[:-1]) / 2)
    return found[1], found[-1]


def steer_tables(text):
    """core current and |iout|/core for p = 0 (sourced) and p = 1 (sunk)"""
    rows = records(text, "steer", 3)
    table, source, sink = [], [], []
    for current in CURRENTS:
        sourced = [row for row in rows if row[0] == 0 and abs(row[1] / current - 1) < 0.01]
        sunk = [row for row in rows if row[0] == 1 and abs(row[1] / current - 1) < 0.01]
        if len(sourced) != 1 or len(sunk) != 1:
            raise ValueError(f"expected one steer point of each direction at {current:g} A")
        _, core, out = sourced[0]
        _, core_sunk, out_sunk = sunk[0]
        if out <= 0 or out_sunk >= 0:
            raise ValueError(f"iout has the wrong sign at {current:g} A")
        table.append(core)
        source.append(out / core)
        sink.append(-out_sunk / core_sunk)
    if len(rows) != 2 * len(CURRENTS):
        raise ValueError("steer points repeated or out of the table")
    return table, source, sink


def write(path, values):
    with open(path, "w") as out:
        out.writelines(f"{name} = {value:.9g}\n" for name, value in values.items())


def table_values(names, columns):
    values = {}
    for name, column in zip(names, columns):
        values.update({f"{name}_{k}": value for k, value in enumerate(column)})
    return values


def read(path):
    with open(path) as log:
        return log.read()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rect", required=True)
    parser.add_argument("--ramp", required=True)
    parser.add_argument("--steer", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--folder", required=True)
    args = parser.parse_args()

    table, positive, negative = rect_tables(read(args.rect))
    time, pin, out, level = load_ramp(args.ramp)
    sign_on, sign_off, edges = sign_trips(pin, level, args.vdd)
    cross_positive, cross_negative = crossing_constants(time, pin, out)
    rect = table_values(["table_a", "positive", "negative"], [table, positive, negative])
    rect.update({"cross_positive_as2": cross_positive, "cross_negative_as2": cross_negative,
                 "sign_on_a": sign_on, "sign_off_a": sign_off})
    write(f"{args.folder}/mdiv_rect.params", rect)

    table, source, sink = steer_tables(read(args.steer))
    write(f"{args.folder}/mdiv_steer.params", table_values(["table_a", "source", "sink"], [table, source, sink]))

    print(f"rect_asymmetry_100u_pct = {100 * (negative[4] / positive[4] - 1):.4g}")
    print(f"sign_on_ua = {1e6 * sign_on:.4g}")
    print(f"sign_off_ua = {1e6 * sign_off:.4g}")
    print(f"sign_edges = {edges}")
    print(f"steer_sink_100u_pct = {100 * (sink[4] / source[4] - 1):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, ZeroDivisionError) as error:
        print(f"model4q_params: {error}", file=sys.stderr)
        sys.exit(1)
