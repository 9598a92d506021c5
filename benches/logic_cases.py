"""Writes the cases of the logic bench into a run folder: a parameter file of the real-number
model for each case and the list of cases, in one subfolder for each group."""
import argparse
import os
import sys

TABLE_A = [1e-6, 5e-6, 20e-6, 50e-6, 100e-6, 200e-6]

# one lsb at 27 C, and the coarsest step of the product at -40 C
STEPS = [(0.27e-3, 27.0), (0.36e-3, -40.0)]
THRESHOLDS = [0.0, 3e-3, -3e-3]

# offsets in lsb; 0.24 lsb puts the points at 25 places between two decisions, none on one
SWEEP_TOP = 0.99
SWEEP_STEP = 0.24
SWEEP_POINTS = 276

# sequences run at 27 C with a 0.30 mV lsb
SEQUENCE_LSB = 0.30e-3
LAST_EDGE = 10


def parameters(lsb, temp_c, vos_lsb, threshold=0.0):
    values = {"temp_c": temp_c, "nf": 1.02, "vos_v": vos_lsb * lsb, "centre_v": -lsb / 2}
    values.update({f"trim_v_{bit}": -lsb * 2**bit for bit in range(6)})
    values.update({f"table_a_{k}": current for k, current in enumerate(TABLE_A)})
    for channel in (1, 2, 3):
        values.update({f"ratio{channel}_{k}": 1.0 for k in range(len(TABLE_A))})
    values.update({"loop_fc_hz": 2e6, "loop_pm_deg": 70.0, "loop_fc_cal_hz": 2e6, "loop_pm_cal_deg": 70.0})
    values.update({"ref_ratio": 1.0, "sink_ratio": 1.0, "rk_ohm": 164e3, "cmp_offset_v": threshold, "series_ohm": 0.0})
    return values


def sweep():
    for lsb, temp_c in STEPS:
        for threshold in THRESHOLDS:
            for point in range(SWEEP_POINTS):
                vos_lsb = SWEEP_TOP - SWEEP_STEP * point
                name = (f"sweep_lsb{1e3 * lsb:.2f}mv_{temp_c:g}c_cmp{1e3 * threshold:+g}mv"
                        f"_vos{1e3 * vos_lsb * lsb:+.4f}mv")
                yield name, "sweep", 0, 0, parameters(lsb, temp_c, vos_lsb, threshold)


def sequence():
    # a reset pulse after each rising edge that follows the release, long or between two edges
    for edge in range(1, LAST_EDGE + 1):
        yield f"reset_edge{edge}_2us", "reset", edge, 2000, parameters(SEQUENCE_LSB, 27.0, -13.4)
        yield f"reset_edge{edge}_100ns", "reset", edge, 100, parameters(SEQUENCE_LSB, 27.0, -50.6)

    # mid code, an offset that wants code 10, and one beyond the range
    for vos_lsb in (-32.3, -10.4, 2.0):
        yield f"calen_low_vos{vos_lsb:+g}lsb", "calen", 0, 0, parameters(SEQUENCE_LSB, 27.0, vos_lsb)

    # edge 0 is the last rising edge before the release
    for edge in range(0, LAST_EDGE + 1):
        yield f"stop_edge{edge}_low", "stop", edge, 0, parameters(SEQUENCE_LSB, 27.0, -21.4)
        yield f"stop_edge{edge}_high", "stop", edge, 1, parameters(SEQUENCE_LSB, 27.0, -44.6)


GROUPS = {"sweep": sweep, "sequence": sequence}


def write(folder, cases):
    os.makedirs(folder, exist_ok=True)
    count = 0
    with open(os.path.join(folder, "cases.txt"), "w") as listing:
        for index, (name, kind, edge, extra, values) in enumerate(cases):
            listing.write(f"{name} {kind} {edge} {extra}\n")
            with open(os.path.join(folder, f"case_{index:04d}.params"), "w") as out:
                out.writelines(f"{key} = {value:.9g}\n" for key, value in values.items())
            count += 1
    return count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    args = parser.parse_args()
    for group, cases in GROUPS.items():
        write(os.path.join(args.folder, group), cases())


if __name__ == "__main__":
    try:
        main()
    except OSError as error:
        print(f"logic_cases: {error}", file=sys.stderr)
        sys.exit(1)
