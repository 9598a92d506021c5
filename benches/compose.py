"""Writes a runnable deck for a command bench: title, the corner's header and cells,
then the deck with its $ROOT includes inlined, as the sign-off tool does for plain decks.
A further argument OLD=NEW, both relative to the root, inlines NEW where OLD is included."""
import os
import re
import sys

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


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


def main(deck, output, *swaps):
    root = os.getcwd()
    body = inline(deck, root, set(), dict(swap.split("=", 1) for swap in swaps))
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
