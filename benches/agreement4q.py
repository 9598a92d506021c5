"""Prints the variant model's calibrated Iout against the transistors' at the same point; Iout is signed,
positive out of the pin, and both must have the same sign."""
import math
import sys

from agreement import difference_pct


def signed_difference_pct(transistors, model):
    if not (math.isfinite(transistors) and math.isfinite(model)):
        raise ValueError(f"currents must be finite: {transistors}, {model}")
    if transistors == 0 or model == 0 or (transistors > 0) != (model > 0):
        raise ValueError(f"currents must be of one sign and not zero: {transistors}, {model}")
    return difference_pct(abs(transistors), abs(model))


def main(transistors, model):
    transistors = float(transistors)
    model = float(model)
    print(f"iout_transistors_ua = {1e6 * transistors:.6g}")
    print(f"iout_model_ua = {1e6 * model:.6g}")
    print(f"iout_diff_pct = {signed_difference_pct(transistors, model):.4g}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (TypeError, ValueError) as error:
        print(f"agreement4q: {error}", file=sys.stderr)
        sys.exit(1)
