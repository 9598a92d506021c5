"""PFC line half-cycle on the model: the largest gain error where Iin1 is at least 5 uA, and the
THD of the line current that Iout programs (the half-cycle unfolded to a full line period)."""
import argparse
import sys

import numpy as np

FLOOR = 5e-6
HARMONICS = 50


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 5 or data.shape[0] < 1000:
        raise ValueError(f"{path}: expected at least 1000 rows of t iin1 iin2 iin3 iout")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not a finite number")
    return data


def error_max_pct(iin1, iin2, iin3, iout):
    used = iin1 >= FLOOR
    if not np.any(used):
        raise ValueError(f"no sample has Iin1 of at least {FLOOR} A")
    ideal = iin1[used] * iin2[used] / iin3[used]
    return 100 * np.max(np.abs(iout[used] / ideal - 1))


def harmonics(line):
    """amplitudes of harmonics 1 to HARMONICS of samples that span exactly one line period"""
    spectrum = np.abs(np.fft.rfft(line))
    if len(spectrum) <= HARMONICS:
        raise ValueError("too few samples for the harmonics")
    if spectrum[1] <= 0:
        raise ValueError("the line current has no fundamental")
    return spectrum[1:HARMONICS + 1]


def thd_pct(line):
    amplitudes = harmonics(line)
    return 100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]


def line_thd_pct(iout):
    """iout over one half-cycle, from one zero crossing to the next (last sample left out)"""
    return thd_pct(np.concatenate([iout, -iout]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("samples")
    args = parser.parse_args()
    data = load(args.samples)
    _, iin1, iin2, iin3, iout = data.T
    print(f"err_cal_max_pct = {error_max_pct(iin1, iin2, iin3, iout):.5g}")
    print(f"thd_pct = {line_thd_pct(iout[:-1]):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"pfc_post: {error}", file=sys.stderr)
        sys.exit(1)
