"""Prints the model's calibrated Iout against the transistors' at the same point."""
import math
import sys


def difference_pct(transistors, model):
    if not (math.isfinite(transistors) and math.isfinite(model)) or transistors <= 0 or model <= 0:
        raise ValueError(f"currents must be positive and finite: {transistors}, {model}")
    return 100 * abs(model / transistors - 1)


def main(transistors, model):
    transistors = float(transistors)
    model = float(model)
    print(f"iout_transistors_ua = {1e6 * transistors:.6g}")
    print(f"iout_model_ua = {1e6 * model:.6g}")
    print(f"iout_diff_pct = {difference_pct(transistors, model):.4g}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (TypeError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
