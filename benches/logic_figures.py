"""Adds up the logic bench's groups, each a folder with cases.txt and the simulation's logic.log,
and prints the miss and beyond-range lines of each before the totals."""
import math
import os
import re
import sys

COUNTS = ("cases", "beyond_range", "failures")
NOTES = ("miss ", "beyond range ")


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name}: expected one line, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name}: not a count or a size: {found[0]}")
    if name in COUNTS:
        if not re.fullmatch(r"[0-9]+", found[0]):
            raise ValueError(f"{name}: not a count: {found[0]}")
        return int(found[0])
    return value


def combine(groups):
    """totals over (number of cases listed, log text) pairs, and the notes of every group"""
    total = {"cases": 0, "beyond_range": 0, "residual_max_lsb": 0.0, "failures": 0}
    notes = []
    for listed, text in groups:
        found = {name: figure(text, name) for name in total}
        if found["cases"] != listed:
            raise ValueError(f"{found['cases']} cases ran, {listed} listed")
        misses = [line for line in text.splitlines() if line.startswith(NOTES[0])]
        beyond = [line for line in text.splitlines() if line.startswith(NOTES[1])]

        # every failed case names itself, and a failed case fails at least one check
        if len(beyond) != found["beyond_range"]:
            raise ValueError(f"{len(beyond)} beyond-range lines against beyond_range = {found['beyond_range']}")
        if len(misses) > found["failures"] or (found["failures"] > 0 and not misses):
            raise ValueError(f"{len(misses)} miss lines against failures = {found['failures']}")

        for name in COUNTS:
            total[name] += found[name]
        total["residual_max_lsb"] = max(total["residual_max_lsb"], found["residual_max_lsb"])
        notes += misses + beyond
    return total, notes


def listed_cases(folder):
    with open(os.path.join(folder, "cases.txt")) as listing:
        return sum(1 for line in listing if line.strip())


def main(folders):
    if not folders:
        raise ValueError("no group folders given")
    groups = []
    for folder in folders:
        with open(os.path.join(folder, "logic.log")) as log:
            groups.append((listed_cases(folder), log.read()))
    total, notes = combine(groups)
    for line in notes:
        print(line)
    print(f"cases = {total['cases']}")
    print(f"beyond_range = {total['beyond_range']}")
    print(f"residual_max_lsb = {total['residual_max_lsb']:.3f}")
    print(f"failures = {total['failures']}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"logic_figures: {error}", file=sys.stderr)
        sys.exit(1)
