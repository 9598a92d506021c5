"""Change of the signed gain error at each gain point between two gain_dc logs, as legs_shift_max_pct."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
from plot_transfer import read_points  # noqa: E402


def largest_shift(reference_text, changed_text):
    reference = read_points(reference_text)
    changed = read_points(changed_text)
    if reference.shape != changed.shape:
        raise ValueError(f"{len(reference)} points against {len(changed)}")
    if (abs(reference[:, :3] - changed[:, :3]) > 1e-12).any():
        raise ValueError("the two logs hold different points")
    shift = changed[:, 4] - reference[:, 4]
    worst = int(abs(shift).argmax())
    return shift[worst], reference[worst, :3]


def main(reference_path, changed_path):
    with open(reference_path) as reference, open(changed_path) as changed:
        shift, point = largest_shift(reference.read(), changed.read())
    print(f"# largest at ({1e6 * point[0]:g}, {1e6 * point[1]:g}, {1e6 * point[2]:g}) uA")
    print(f"legs_shift_max_pct = {abs(shift):g}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (OSError, ValueError, TypeError) as error:
        print(f"compare_points: {error}", file=sys.stderr)
        sys.exit(1)
