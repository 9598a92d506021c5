"""Reads one 'name = number' figure from an ngspice log; fails unless exactly one is there."""
import argparse
import math
import re
import sys


def read_figure(text, name):
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{name}: expected one line, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name}: not a finite number: {found[0]}")
    return value


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log")
    parser.add_argument("name")
    parser.add_argument("--print", action="store_true", dest="as_line")
    args = parser.parse_args()
    with open(args.log) as log:
        text = log.read()
    if "Error" in text or "aborted" in text:
        raise ValueError(f"{args.log}: ngspice reported an error")
    value = read_figure(text, args.name)
    if args.as_line:
        print(f"{args.name} = {value:g}")
    elif args.name == "trim_code":
        print(int(round(value)))
    else:
        print(f"{value:.10g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"read_figure: {error}", file=sys.stderr)
        sys.exit(1)
