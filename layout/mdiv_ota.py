import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Drawing, mos, nmos, pmos, row_risers, row_ties, stack_row, um  # noqa: E402

PORTS = ["VDDA", "VSS", "C", "D", "MB", "IOUT", "K", "PB", "NB", "VCP", "CALH", "CALHB",
         "TRIMA", "TRIMB", "OUT", "G"]

# spines on metal4 in a channel along the left edge, ports at the bottom edge next to the quad
SPINE_ORDER = ["VSS", "VDDA", "TS", "C", "D", "TRIMA", "TRIMB", "PB", "PL", "NB", "OUT", "G", "VCP",
               "CZ", "CY", "CZ2", "U1", "U2", "MB", "IOUT", "K", "CALH", "CALHB", "GIO", "GKO",
               "S0", "SS", "SO", "SM", "SN2"]
POWER = {"VSS", "VDDA"}
SPINE, POWER_SPINE, SPINE_SPACE = 700, 3000, 800
LANE_SPACE = 2000

# rows: metal3 tracks above and below, a well tie outermost on each side
TRACK, TRACK_SPACE = 500, 600
TAP = 1000
CLEAR = 800
ROW_SPACE = 4000
GAP = 1200
WELL = 600


def cmim(w, l, top, bottom):
    return {"type": "cmim", "w": w, "l": l, "top": top, "bottom": bottom}


def rppd(w, l, a, b):
    return {"type": "rppd", "w": w, "l": l, "a": a, "b": b}


# input pair in ABBA with end dummies, then the load in ABBA with end dummies
PAIR = [pmos("5u", "2u", 1, "TS", "TS", "TS"),
        pmos("10u", "2u", 2, "TRIMB", "C", "TS"),
        pmos("10u", "2u", 2, "TRIMA", "D", "TS"),
        pmos("10u", "2u", 2, "TRIMA", "D", "TS"),
        pmos("10u", "2u", 2, "TRIMB", "C", "TS"),
        pmos("5u", "2u", 1, "TS", "TS", "TS")]
LOAD = [nmos("4u", "8u", 1, "VSS", "VSS", "VSS"),
        nmos("4u", "8u", 1, "TRIMA", "TRIMB", "VSS"),
        nmos("4u", "8u", 1, "TRIMB", "TRIMB", "VSS"),
        nmos("4u", "8u", 1, "TRIMB", "TRIMB", "VSS"),
        nmos("4u", "8u", 1, "TRIMA", "TRIMB", "VSS"),
        nmos("4u", "8u", 1, "VSS", "VSS", "VSS")]

# tail units around their reference, then the second-stage load beside its own reference
TAIL = ([pmos("2u", "2u", 1, "TS", "PB", "VDDA")] * 4 + [pmos("2u", "2u", 1, "PB", "PB", "VDDA")]
        + [pmos("2u", "2u", 1, "TS", "PB", "VDDA")] * 4
        + [pmos("16u", "2u", 1, "PL", "PL", "VDDA"),
           pmos("384u", "2u", 24, "OUT", "PL", "VDDA"),
           pmos("7u", "1u", 1, "CY", "OUT", "VDDA"),
           pmos("4u", "1u", 1, "CZ2", "CZ2", "VDDA"),
           pmos("4u", "1u", 1, "OUT", "CZ2", "VDDA")])

# the limiter is drawn with its source on sn2, so that sn2 stays below the row
SECOND = [nmos("24u", "4u", 6, "OUT", "TRIMA", "SN2"),
          nmos("48u", "2u", 12, "VSS", "NB", "SN2")]
CLAMP = [nmos("1u", "2u", 1, "PL", "NB", "VSS"),
         nmos("4u", "2u", 1, "CY", "NB", "VSS"),
         nmos("2u", "2u", 1, "CY", "CY", "VSS"),
         nmos("20u", "2u", 2, "CZ2", "CY", "VSS"),
         rppd("1u", "60u", "OUT", "CZ")]
CAPS = [cmim("20u", "20u", "PB", "VDDA"), cmim("36u", "36u", "TRIMA", "CZ")]

# output group: m0 between its copies, the upper-clamp replica at the far end
OUTPUT = [pmos("180u", "1u", 9, "SS", "G", "VDDA"),
          pmos("200u", "1u", 10, "S0", "G", "VDDA"),
          pmos("200u", "1u", 10, "SO", "G", "VDDA"),
          pmos("40u", "1u", 4, "VSS", "U2", "OUT"),
          pmos("2u", "1u", 1, "U2", "U2", "U1"),
          pmos("200u", "1u", 10, "U1", "U1", "VDDA")]
CASCODE = [pmos("90u", "0.5u", 5, "SM", "VCP", "SS"),
           pmos("100u", "0.5u", 5, "D", "VCP", "S0"),
           pmos("100u", "0.5u", 5, "IOUT", "GIO", "SO"),
           pmos("100u", "0.5u", 5, "K", "GKO", "SO"),
           pmos("2u", "0.5u", 1, "GIO", "CALH", "VCP"),
           pmos("2u", "0.5u", 1, "GIO", "CALHB", "VDDA"),
           pmos("2u", "0.5u", 1, "GKO", "CALHB", "VCP"),
           pmos("2u", "0.5u", 1, "GKO", "CALH", "VDDA")]
SINK = [nmos("100u", "1u", 5, "SM", "SM", "VSS"),
        nmos("100u", "1u", 5, "MB", "SM", "VSS"),
        nmos("16u", "2u", 4, "MB", "NB", "VSS"),
        nmos("0.3u", "40u", 1, "U2", "NB", "VSS")]

# (bulk, items) from the port edge at the quad's side to the far end
ROWS = [("TS", PAIR), ("VSS", LOAD), ("VDDA", TAIL), ("VSS", SECOND), ("VSS", CLAMP),
        (None, CAPS), ("VDDA", OUTPUT), ("VDDA", CASCODE), ("VSS", SINK)]


def extent(item):
    """(below, above, width) of an item around its origin, in nm"""
    if item["type"] == "cmim":
        return 4200, um(item["l"]) + 600, um(item["w"]) + 1200
    if item["type"] == "rppd":
        return 200, 1200, um(item["l"]) + 1400
    return 900, um(item["w"]) // item["ng"] + 1400, None


def sides(item):
    """nets that leave an item below and above"""
    if item["type"] == "cmim":
        return [item["bottom"], item["top"]], []
    if item["type"] == "rppd":
        return [item["a"], item["b"]], []
    return [item["s"]], [item["d"], item["g"]]


def plan():
    """vertical place of every row and its tracks"""
    rows = []
    y = 2000
    for bulk, items in ROWS:
        below, above = [], []
        for item in items:
            down, up = sides(item)
            below += [net for net in down if net != bulk and net not in below]
            above += [net for net in up if net != bulk and net not in above]
        row = stack_row(bulk, items, below, above, y, extent, TAP, (TRACK, TRACK_SPACE, CLEAR))
        rows.append(row)
        y = row["top"] + ROW_SPACE
    return rows


def spines(rows):
    """x of every net that joins more than one track or is a port; nets whose spans do not
    overlap share a lane"""
    spans = {}
    for row in rows:
        for (_, net), (t1, t2) in row["tracks"].items():
            low, high, count = spans.get(net, (t1, t2, 0))
            spans[net] = (min(low, t1), max(high, t2), count + 1)
    missing = set(spans) - set(SPINE_ORDER)
    if missing:
        raise ValueError(f"no spine place for {sorted(missing)}")
    lanes = []
    lane_of = {}
    for net in SPINE_ORDER:
        if net not in spans or (spans[net][2] < 2 and net not in PORTS):
            continue
        low = 0 if net in PORTS else spans[net][0]
        high = spans[net][1]
        for index, (power, taken) in enumerate(lanes):
            if power or net in POWER:
                continue
            if all(high + LANE_SPACE < start or low > end + LANE_SPACE for start, end in taken):
                taken.append((low, high))
                lane_of[net] = index
                break
        else:
            lanes.append((net in POWER, [(low, high)]))
            lane_of[net] = len(lanes) - 1
    positions = []
    x = 1000
    for power, _ in lanes:
        width = POWER_SPINE if power else SPINE
        positions.append((x, x + width))
        x += width + SPINE_SPACE
    return {net: positions[index] for net, index in lane_of.items()}, x


def place_item(drawing, item, cursor, y):
    """draws one item from cursor; returns its pins as (net, side, box) and the next cursor"""
    if item["type"] == "cmim":
        w, l = um(item["w"]), um(item["l"])
        x = cursor + 600
        drawing.pcell("cmim", {"w": item["w"], "l": item["l"]}, x, y)

        # bottom plate tab, and the top plate brought down beside it through a metal5 island
        bottom = (x + 1000, y - 4200, x + 4000, y - 2200)
        drawing.box("Metal5", x + 1000, y - 4200, x + 4000, y)
        drawing.stack("Metal2", "Metal5", *bottom)
        top = (x + w - 4000, y - 4200, x + w - 1000, y - 2200)
        drawing.box("TopMetal1", x + w - 4000, y - 4200, x + w - 1000, y + 2000)
        drawing.stack("Metal2", "Metal5", *top)
        drawing.vias("TopVia1", *top, inset_x=420, inset_y=420)
        pins = [(item["bottom"], "down", bottom), (item["top"], "down", top)]
        return pins, x + w + 600 + GAP

    if item["type"] == "rppd":
        # laid along the row; the pcell's contact heads become the ends
        length = um(item["l"])
        x = cursor + length + 810
        drawing.pcell("rppd", {"w": item["w"], "l": item["l"]}, x, y, rotation=1)
        pins = []
        for net, (x1, x2) in ((item["a"], (x - length - 430, x - length - 130)), (item["b"], (x + 130, x + 430))):
            box = (x1, y + 20, x2, y + 980)
            drawing.vias("Via1", *box)
            drawing.box("Metal2", *box)
            pins.append((net, "down", box))
        return pins, x + 610 + GAP

    x = cursor + 1800
    found = drawing.mos(item["type"], item["w"], item["l"], item["ng"], x, y)
    pins = [(item["s"], "down", found["s"]), (item["d"], "up", found["d"]), (item["g"], "up", found["g"])]
    return pins, found["cell"].right + GAP


def draw(path):
    drawing = Drawing("mdiv_ota")
    rows = plan()
    placed, channel = spines(rows)
    start = channel + 3000
    tracks = {net: [] for net in placed}

    for row in rows:
        y = row["y"]
        cursor = start
        pins = []
        for item in row["items"]:
            found, cursor = place_item(drawing, item, cursor, y)
            pins += found
        left, right = start, cursor - GAP
        row["right"] = right

        ends = row_risers(drawing, row, pins)
        if row["bulk"]:
            row_ties(drawing, row, left, right, ends)

        # tracks reach their spine
        for (side, net), (t1, t2) in row["tracks"].items():
            low, high = ends.get((side, net), (None, None))
            if low is None:
                continue
            if net in placed:
                low = min(low, placed[net][0])
                tracks[net].append((t1, t2))
            drawing.box("Metal3", low, t1, high, t2)

    # vdda wells of neighbouring rows are one well
    for lower, upper in zip(rows, rows[1:]):
        if lower["bulk"] == "VDDA" and upper["bulk"] == "VDDA":
            drawing.box("NWell", start - WELL, lower["top"], min(lower["right"], upper["right"]) + WELL,
                        upper["base"])

    # spines, with the ports down to the edge
    for net, (x1, x2) in placed.items():
        spans = tracks[net]
        bottom = 0 if net in PORTS else min(t1 for t1, _ in spans)
        top = max(t2 for _, t2 in spans)
        drawing.box("Metal4", x1, bottom, x2, top)
        for t1, t2 in spans:
            drawing.vias("Via3", x1, t1, x2, t2)
        if net in PORTS:
            drawing.label("Metal4", net, (x1 + x2) // 2, 500)

    drawing.write(path)


if __name__ == "__main__":
    draw(globals().get("output", "build/gds/mdiv_ota.gds"))
