"""Full line cycle on the variant's model: the largest gain error where |Ix| is at least 5 uA, and the
THD and second harmonic of the line current that Iout programs."""
import argparse
import sys

import numpy as np

from pfc_post import harmonics, thd_pct

FLOOR = 5e-6


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 5 or data.shape[0] < 2000:
        raise ValueError(f"{path}: expected at least 2000 rows of t ix iy iz iout")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not a finite number")
    return data


def error_max_pct(ix, iy, iz, iout):
    """signed: an output of the wrong sign counts as an error near 200%"""
    used = np.abs(ix) >= FLOOR
    if not np.any(used):
        raise ValueError(f"no sample has |Ix| of at least {FLOOR} A")
    ideal = ix[used] * iy[used] / iz[used]
    return 100 * np.max(np.abs(iout[used] / ideal - 1))


def second_pct(line):
    amplitudes = harmonics(line)
    return 100 * amplitudes[1] / amplitudes[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("samples")
    args = parser.parse_args()
    _, ix, iy, iz, iout = load(args.samples).T
    print(f"err_cal_max_pct = {error_max_pct(ix, iy, iz, iout):.5g}")
    print(f"thd_pct = {thd_pct(iout):.5g}")
    print(f"h2_pct = {second_pct(iout):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"line4q_post: {error}", file=sys.stderr)
        sys.exit(1)
