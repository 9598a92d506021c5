"""Magic's extracted netlist of a drawn block, reduced for simulation.

The fingers of one MOS transistor become one instance with m = their count, with their diffusion
areas averaged so that the sums hold, and devices with every terminal on one net are dropped.
The kit scales its MOS threshold and mobility mismatch by m*W*L, so a joined transistor keeps the
mismatch of its whole area, but draws its 3 nm W and L spread once instead of once a finger.
npn13G2 units stay apart, because the kit draws their 10% area mismatch once an instance.
"""
import sys

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("ad", "as", "pd", "ps")  # kept as sums: each written as the mean, times m
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with an optional scale suffix: '1.9p' is 1.9e-12."""
    lower = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * SI[suffix]
    return float(lower)


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def parse_device(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    split = next((i for i, w in enumerate(words) if "=" in w), len(words))
    params = {}
    for word in words[split:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise ValueError(f"a garbled parameter '{word}' in: {line}")
        params[key.lower()] = value
    if split < 3:
        raise ValueError(f"a device with no model: {line}")
    return words[0], words[1 : split - 1], words[split - 1], params


def reduce(text):
    """The reduced netlist, and the counts of devices read and written."""
    out, groups = [], {}
    read = dropped = 0
    in_subckt = False
    for line in logical_lines(text):
        head = line.split()[0].lower()
        if head.startswith("*"):
            out.append(line)
        elif head == ".subckt":
            in_subckt = True
            out.append(line)
        elif head == ".ends":
            if not in_subckt:
                raise ValueError(".ends with no .subckt")
            out.extend(write_group(key, fingers) for key, fingers in groups.items())
            groups = {}
            out.append(line)
            in_subckt = False
        elif head[0] == "x":
            read += 1
            name, nodes, model, params = parse_device(line)
            if len(set(nodes)) == 1:
                dropped += 1
                continue
            if model.lower() not in MOS:
                out.append(line)
                continue
            if len(nodes) != 4:
                raise ValueError(f"a MOS with {len(nodes)} nodes: {line}")
            d, g, s, b = nodes
            if s < d:  # one order for drain and source; the areas follow their nodes
                d, s = s, d
                params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
                params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("m",)))
            groups.setdefault((model, d, g, s, b, rest), []).append((name, params))
        elif head[0] in "cr" and len(line.split()) >= 4:
            read += head[0] == "r"
            out.append(line)
        else:
            raise ValueError(f"a line that the reduction does not know: {line}")
    if in_subckt:
        raise ValueError("a .subckt with no .ends")
    if read == 0:
        raise ValueError("no device in the netlist")
    written = sum(1 for line in out if line.split()[0].lower().startswith(("x", "r")))
    return "\n".join(out) + "\n", read, written, dropped


def write_group(key, fingers):
    """One instance for the fingers of a group: m is their count, the areas their mean."""
    model, d, g, s, b, rest = key
    m = sum(number(p.get("m", "1")) for _, p in fingers)
    words = [fingers[0][0], d, g, s, b, model]
    for key in SUMMED:
        mean = sum(number(p.get(key, "0")) * number(p.get("m", "1")) for _, p in fingers) / m
        words.append(f"{key}={mean:.6g}")
    words += [f"{k}={v}" for k, v in rest]
    words.append(f"m={m:g}")
    return " ".join(words)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: reduce.py EXTRACTED.spice REDUCED.spice")
    source, target = sys.argv[1:]
    try:
        with open(source) as handle:
            text, read, written, dropped = reduce(handle.read())
    except (OSError, ValueError) as error:
        sys.exit(f"reduce: {source}: {error}")
    with open(target, "w") as handle:
        handle.write(f"* reduced from {source} by layout/reduce.py: {read} devices read, "
                     f"{dropped} shorted dropped, {written} written\n")
        handle.write(text)
    print(f"{source}: {read} devices, {dropped} shorted dropped, {written} written")


if __name__ == "__main__":
    main()
