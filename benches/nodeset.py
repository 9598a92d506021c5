"""Writes a .nodeset card from the node voltages of an operating point (ngspice's 'print all')."""
import re
import sys

LINE = re.compile(r"^(\S+) = (\S+)$")


def nodeset(text):
    voltages = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unparsed line: {line!r}")
        name, value = match.groups()
        # branch currents and device-internal nodes are not nodes that a nodeset can name
        if "#" in name:
            continue
        voltages.append(f"v({name})={float(value):.6g}")
    if not voltages:
        raise ValueError("no node voltage")
    cards = [".nodeset " + " ".join(voltages[:6])]
    cards += ["+ " + " ".join(voltages[start:start + 6]) for start in range(6, len(voltages), 6)]
    return "\n".join(cards) + "\n"


def main(nodes_path, output_path):
    with open(nodes_path) as nodes:
        text = nodeset(nodes.read())
    with open(output_path, "w") as output:
        output.write(text)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (OSError, ValueError, TypeError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        sys.exit(1)
