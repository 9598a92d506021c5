"""Writes a runnable deck for a command bench: title, the corner's header and cells,
then the deck with its $ROOT includes inlined, as the sign-off tool does for plain decks.
A further argument OLD=NEW, both relative to the root, inlines NEW where OLD is included."""
import os
import re
import sys

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
# ngspice lowercases the netlist, quoted d_cosim arguments too, so a path with capitals fails
COSIM = re.compile(r'(sim_args=\[")([^"]+)("\])')


def inline(path, root, seen, swap=None):
    swap = swap or {}
    path = swap.get(os.path.relpath(path, root), path)
    if path in seen:
        raise ValueError(f"{path} is included twice")
    seen.add(path)
    lines = []
    with open(path) as deck:
        for line in deck:
            match = INCLUDE.match(line)
            if match:
                lines.extend(inline(os.path.join(root, match.group(1)), root, seen, swap))
            else:
                lines.append(line.replace("$ROOT", root))
    return lines


def link_cosim(line, folder):
    """points a d_cosim argument at a lowercase link beside the deck, which ngspice runs from"""
    match = COSIM.search(line)
    if not match:
        return line
    target = match.group(2)
    if not os.path.isfile(target):
        raise FileNotFoundError(f"d_cosim file {target} is missing")
    name = os.path.basename(target).lower()
    link = os.path.join(folder, name)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(os.path.abspath(target), link)
    return line[:match.start(2)] + "./" + name + line[match.end(2):]


def main(deck, output, *swaps):
    root = os.getcwd()
    body = inline(deck, root, set(), dict(swap.split("=", 1) for swap in swaps))
    folder = os.path.dirname(os.path.abspath(output))
    body = [link_cosim(line, folder) for line in body]
    with open(os.environ["SIGNOFF_HEADER"]) as header:
        head = header.read()
    with open(output, "w") as out:
        out.write(f"* {os.path.basename(output)}\n")
        out.write(head)
        if "SIGNOFF_NETLIST" in os.environ:
            out.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        out.writelines(body[1:])


if __name__ == "__main__":
    main(*sys.argv[1:])
