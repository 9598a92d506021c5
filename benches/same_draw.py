"""Fails unless two decks give every device under their analog tops the same drawn parameters.
Arguments: DECK_A TOP_A DECK_B TOP_B, a top as its instance path (xdut.xanalog). Each deck is parsed by
ngspice with its control block replaced by an expanded listing, which prints each device's values."""
import os
import re
import subprocess
import sys

DEVICE = re.compile(r"^\s*\d+ : ([a-z])\.(\S+)\s(.*)$")


def drawn(deck, top):
    with open(deck) as handle:
        text = handle.read()
    text, count = re.subn(r"^\.control\n.*?^\.endc\n", ".control\nlisting e\nquit\n.endc\n", text,
                          flags=re.DOTALL | re.MULTILINE)
    if count != 1:
        raise ValueError(f"{deck}: expected one control block, found {count}")
    listing = deck[:-len(".sp")] + "_listing.sp"
    with open(listing, "w") as handle:
        handle.write(text)

    # stderr apart: its warnings would split the listing's lines
    folder = os.path.dirname(os.path.abspath(listing))
    result = subprocess.run(["ngspice", "-b", os.path.basename(listing)], cwd=folder, capture_output=True,
                            text=True, check=False)
    if result.returncode != 0 or "Error" in result.stdout:
        raise ValueError(f"{listing}: ngspice failed to parse it")
    devices = {}
    for line in result.stdout.splitlines():
        match = DEVICE.match(line)
        if match and match.group(2).startswith(top + "."):
            devices[match.group(1) + match.group(2)[len(top):]] = re.findall(r"\b(\w+)=\s*(\S+)", match.group(3))
    if not devices:
        raise ValueError(f"{listing}: no device under {top}")
    return devices


def main(deck_a, top_a, deck_b, top_b):
    first, second = drawn(deck_a, top_a), drawn(deck_b, top_b)
    if set(first) != set(second):
        raise ValueError(f"the analog tops hold different devices: {len(set(first) ^ set(second))} in one alone")
    differ = [name for name in first if first[name] != second[name]]
    if differ:
        raise ValueError(f"{len(differ)} of {len(first)} devices differ between {deck_a} and {deck_b}, "
                         f"such as {differ[0]}")
    print(f"{len(first)} devices drawn alike")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError, TypeError) as error:
        sys.exit(f"same_draw: {error}")
