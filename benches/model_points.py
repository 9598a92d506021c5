"""The model against the transistors at the gain bench's held-code points, Iin1 from 5 uA up."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
from plot_transfer import read_points  # noqa: E402

# the model's range, as the PFC half-cycle uses it; the gain bench reports the 1 uA end apart
LOWEST = 5e-6


def in_range(text):
    rows = read_points(text)
    rows = rows[rows[:, 0] >= LOWEST * (1 - 1e-6)]
    if not len(rows):
        raise ValueError(f"no point with iin1 of {LOWEST:g} A or more")
    return rows


def largest_difference(transistor_text, model_text):
    """(difference %, (iin1, iin2, iin3)) at the point where the two Iout differ most."""
    transistors = in_range(transistor_text)
    model = in_range(model_text)
    if len(model) != len(transistors):
        raise ValueError(f"{len(transistors)} transistor points against {len(model)} model points")
    worst, where = -1.0, None
    for row in transistors:
        match = [other for other in model if (abs(other[:3] / row[:3] - 1) < 1e-4).all()]
        if len(match) != 1:
            raise ValueError(f"{len(match)} model points at {row[:3]}")
        if row[3] <= 0 or match[0][3] <= 0:
            raise ValueError(f"Iout must be positive at {row[:3]}")
        difference = 100 * abs(match[0][3] / row[3] - 1)
        if difference > worst:
            worst, where = difference, tuple(row[:3])
    return worst, where


def main(mode, transistors_path, other_path):
    with open(transistors_path) as log:
        transistor_text = log.read()
    if mode == "write":
        with open(other_path, "w") as points:
            for row in in_range(transistor_text):
                points.write(f"{row[0]:.9g} {row[1]:.9g} {row[2]:.9g}\n")
        return
    if mode != "compare":
        raise ValueError(f"unknown mode {mode}")
    with open(other_path) as log:
        worst, where = largest_difference(transistor_text, log.read())
    print(f"# largest at ({1e6 * where[0]:g}, {1e6 * where[1]:g}, {1e6 * where[2]:g}) uA")
    print(f"points_diff_max_pct = {worst:.4g}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:4])
    except (OSError, ValueError, TypeError) as error:
        print(f"model_points: {error}", file=sys.stderr)
        sys.exit(1)
