import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from common import Drawing, mos, nmos, pmos, row_risers, row_ties, stack_row, um  # noqa: E402

# spines on metal4: the analog nets in a channel along the left edge, the latch's along the right
LEFT_ORDER = ["VSS", "VDDA", "K", "KBIAS", "PB", "KREF", "TAIL", "VY", "VG", "P1", "P2"]
RIGHT_ORDER = ["VSS", "VDDA", "LCLK", "CMP", "VDDL", "S", "X1", "X2", "O1", "O2", "D1", "D2", "NQ", "NB",
               "Q", "QB"]
PORTS = {"K", "KBIAS", "PB", "LCLK", "CMP", "VDDL", "VDDA", "VSS"}
POWER = {"VSS", "VDDA"}
SPINE, POWER_SPINE, SPINE_SPACE = 700, 2000, 800
LANE_SPACE = 2000
SHIELD = "shield"
PAIRS = [("P1", "P2"), ("X1", "X2"), ("O1", "O2"), ("D1", "D2"), ("NQ", "NB"), ("Q", "QB")]

# rows: metal3 tracks above and below, a well tie outermost on each side
TRACK, TRACK_SPACE = 500, 600
TAP = 1000
CLEAR = 800
ROW_SPACE = 4000
GAP = 1000
WELL = 600
MARGIN = 1200


# eight strips of 39.74 um; with its seven bends the model's length of r_k is 323 um
R_K = {"type": "rppd", "w": "0.5u", "l": "39.74u", "bends": 7, "ends": ("K", "KREF")}

BIAS = [nmos("0.8u", "2u", 1, "PB", "KBIAS", "VSS"),
        nmos("2u", "2u", 1, "TAIL", "KBIAS", "VSS"),
        nmos("4u", "2u", 1, "KBIAS", "KBIAS", "VSS"),
        nmos("2u", "2u", 1, "KREF", "KBIAS", "VSS")]

# the replica xmx beside xmf, alike and in the same orientation
FOLLOWER = [nmos("0.5u", "9u", 1, "VY", "VY", "VSS"),
            nmos("4u", "1u", 1, "VG", "VG", "VY"),
            nmos("10u", "1u", 1, "VDDA", "VG", "KREF")]

# preamp pair and its loads, each split in two for the order a b b a
PAIR = [nmos("2u", "1u", 1, "P1", "K", "TAIL"),
        nmos("2u", "1u", 1, "P2", "KREF", "TAIL"),
        nmos("2u", "1u", 1, "P2", "KREF", "TAIL", "right"),
        nmos("2u", "1u", 1, "P1", "K", "TAIL", "right")]
LOAD = [pmos("1u", "2u", 1, "PB", "PB", "VDDA"),
        pmos("1u", "2u", 1, "P1", "P1", "VDDA"),
        pmos("1u", "2u", 1, "P2", "P2", "VDDA"),
        pmos("1u", "2u", 1, "P2", "P2", "VDDA", "right"),
        pmos("1u", "2u", 1, "P1", "P1", "VDDA", "right"),
        pmos("1u", "2u", 1, "VG", "PB", "VDDA", "right")]

# strongarm halves as mirror images about the latch's axis, the clocked tail on it; the tail is
# drawn with its drain on s below the row, so that lclk's track lies between o1's and o2's
LATCH_N = [nmos("2u", "0.45u", 1, "O1", "O2", "X1"),
           nmos("2u", "0.45u", 1, "X1", "P1", "S"),
           nmos("1u", "0.45u", 1, "VSS", "LCLK", "S"),
           nmos("2u", "0.45u", 1, "X2", "P2", "S", "right"),
           nmos("2u", "0.45u", 1, "O2", "O1", "X2", "right")]
LATCH_P = [pmos("0.5u", "0.45u", 1, "X1", "LCLK", "VDDA"),
           pmos("0.5u", "0.45u", 1, "O1", "LCLK", "VDDA"),
           pmos("1u", "0.45u", 1, "O1", "O2", "VDDA"),
           pmos("1u", "0.45u", 1, "O2", "O1", "VDDA", "right"),
           pmos("0.5u", "0.45u", 1, "O2", "LCLK", "VDDA", "right"),
           pmos("0.5u", "0.45u", 1, "X2", "LCLK", "VDDA", "right")]

# buffers, set-reset latch and down-shifter, the q side and the qb side as mirror images
LOGIC_P = [pmos("1u", "0.45u", 1, "D1", "O1", "VDDA"),
           pmos("2u", "0.45u", 1, "NQ", "D1", "VDDA"),
           pmos("2u", "0.45u", 1, "Q", "QB", "NQ"),
           pmos("2u", "0.45u", 1, "QB", "Q", "NB", "right"),
           pmos("2u", "0.45u", 1, "NB", "D2", "VDDA", "right"),
           pmos("1u", "0.45u", 1, "D2", "O2", "VDDA", "right")]
LOGIC_N = [nmos("1u", "0.45u", 1, "D1", "O1", "VSS"),
           nmos("1u", "0.45u", 1, "Q", "D1", "VSS"),
           nmos("1u", "0.45u", 1, "Q", "QB", "VSS"),
           nmos("2u", "0.45u", 1, "VDDL", "Q", "CMP"),
           nmos("1u", "0.45u", 1, "CMP", "QB", "VSS", "right"),
           nmos("1u", "0.45u", 1, "QB", "Q", "VSS", "right"),
           nmos("1u", "0.45u", 1, "QB", "D2", "VSS", "right"),
           nmos("1u", "0.45u", 1, "D2", "O2", "VSS", "right")]

# (bulk, items, track order) from the bottom edge up; r_k and the analog rows stay away from the
# clocked ones, and each pair's tracks have mirrored neighbours
ROWS = [(None, [R_K], None),
        ("VSS", BIAS, None),
        ("VSS", FOLLOWER, None),
        ("VSS", PAIR, ([], ["K", "P1", "P2", "KREF"])),
        ("VDDA", LOAD, ([], ["P1", "PB", "VG", "P2"])),
        ("VSS", LATCH_N, (["X1", "S", "X2"], ["P1", "X1", "O1", "LCLK", "O2", "X2", "P2"])),
        ("VDDA", LATCH_P, ([], ["X1", "O1", "LCLK", "O2", "X2"])),
        ("VDDA", LOGIC_P, (["NQ", "NB"], ["O1", "D1", "NQ", "Q", "QB", "NB", "D2", "O2"])),
        ("VSS", LOGIC_N, ([], ["O1", "D1", "Q", "CMP", "VDDL", "QB", "D2", "O2"]))]


def extent(item):
    """(below, above) of an item around its origin, in nm"""
    if item["type"] == "rppd":
        return 900, 7400
    return 900, um(item["w"]) // item["ng"] + 1400


def width(drawing, item):
    """(left of the origin, right of it) that an item takes in its row"""
    if item["type"] == "rppd":
        return um(item["l"]) + 1000, 1800
    cell = drawing.layout.create_cell(item["type"], "SG13_dev", {"w": item["w"], "l": item["l"], "ng": str(item["ng"])})
    active = cell.bbox().right + cell.bbox().left
    return MARGIN, active + MARGIN


def sides(item):
    """nets that leave an item below and above"""
    if item["type"] == "rppd":
        return list(item["ends"]), []
    return [item["s"]], [item["d"], item["g"]]


def plan():
    """vertical place of every row and its tracks"""
    rows = []
    y = 2000
    for bulk, items, order in ROWS:
        below, above = [], []
        for item in items:
            down, up = sides(item)
            below += [net for net in down if net != bulk and net not in below]
            above += [net for net in up if net != bulk and net not in above]
        if order:
            # nets below and nets above in their order from the devices outwards
            below = sorted(below, key=lambda net: order[0].index(net) if net in order[0] else -1)
            above = sorted(above, key=order[1].index)

            # a bulk track next to the devices as well as the tie outside, so that the end
            # tracks of a mirrored order see the same neighbours
            below = [SHIELD] + below if below else below
            above = [SHIELD] + above
        row = stack_row(bulk, items, below, above, y, extent, TAP, (TRACK, TRACK_SPACE, CLEAR))
        rows.append(row)
        y = row["top"] + ROW_SPACE
    return rows


def lanes(rows, order, x):
    """x of every spine in one channel; nets whose spans do not overlap share a lane"""
    spans = {}
    for row in rows:
        for (_, net), (t1, t2) in row["tracks"].items():
            if net not in order:
                continue
            low, high, count = spans.get(net, (t1, t2, 0))
            spans[net] = (min(low, t1), max(high, t2), count + 1)
    taken = []
    lane_of = {}
    for net in order:
        if net not in spans or (spans[net][2] < 2 and net not in PORTS):
            continue
        low, high = spans[net][:2]
        for index, (power, used) in enumerate(taken):
            if power or net in POWER:
                continue
            if all(high + LANE_SPACE < start or low > end + LANE_SPACE for start, end in used):
                used.append((low, high))
                lane_of[net] = index
                break
        else:
            taken.append((net in POWER, [(low, high)]))
            lane_of[net] = len(taken) - 1
    positions = []
    for power, _ in taken:
        positions.append((x, x + (POWER_SPINE if power else SPINE)))
        x += (POWER_SPINE if power else SPINE) + SPINE_SPACE
    return {net: positions[index] for net, index in lane_of.items()}, x


def place_item(drawing, item, x, y):
    """draws one item at its origin; returns its pins as (net, side, box)"""
    if item["type"] == "rppd":
        # turned so that the strips run along the row and both heads lie at its right end
        cell = drawing.pcell("rppd", {"w": item["w"], "l": item["l"], "b": str(item["bends"])}, x, y, rotation=1)
        turn = db.Trans(1, False, x, y)
        heads = sorted((turn * shape.bbox() for shape in cell.shapes(drawing.layer("Metal1")).each()),
                       key=lambda box: box.bottom)
        low = (heads[0].left, heads[0].bottom, heads[0].right, heads[0].top)
        high = (heads[1].right + 600, heads[1].bottom, heads[1].right + 1100, heads[1].top)
        drawing.box("Metal1", heads[1].left, heads[1].bottom, heads[1].right + 1100, heads[1].top)
        pins = []
        for net, box in zip(item["ends"], (low, high)):
            drawing.vias("Via1", *box)
            drawing.box("Metal2", *box)
            pins.append((net, "down", box))
        return pins, None

    found = drawing.mos(item["type"], item["w"], item["l"], item["ng"], x, y, gate=item["side"])
    pins = [(item["s"], "down", found["s"]), (item["d"], "up", found["d"]), (item["g"], "up", found["g"])]
    return pins, found["cell"]


def draw(path):
    drawing = Drawing("mdiv_cmp")
    rows = plan()

    # rows centred on the latch's axis, between the two channels
    left_spines, start = lanes(rows, LEFT_ORDER, 1000)
    start += 3000
    widths = []
    for row in rows:
        spans = [width(drawing, item) for item in row["items"]]
        widths.append((spans, sum(a + b for a, b in spans) + GAP * (len(spans) - 1)))
    widest = max(total for _, total in widths)
    axis = start + widest // 2 // 10 * 10
    right_spines, _ = lanes(rows, RIGHT_ORDER, start + widest + 3000)
    spines = {"left": left_spines, "right": right_spines}
    tracks = {net: [] for net in set(left_spines) | set(right_spines)}

    for row, (spans, total) in zip(rows, widths):
        y = row["y"]
        cursor = axis - total // 2 // 10 * 10
        pins, cells = [], []
        for item, (before, after) in zip(row["items"], spans):
            found, cell = place_item(drawing, item, cursor + before, y)
            pins += found
            if cell:
                cells.append(cell)
            cursor += before + after + GAP
        left, right = axis - total // 2 // 10 * 10, cursor - GAP
        row["left"], row["right"] = left, right

        # one thick-oxide region over the row's devices
        if cells:
            drawing.box("ThickGateOx", min(cell.left for cell in cells), min(cell.bottom for cell in cells),
                        max(cell.right for cell in cells), max(cell.top for cell in cells))

        ends = row_risers(drawing, row, pins)
        if row["bulk"]:
            row_ties(drawing, row, left, right, ends)

        # tracks reach their spines, the supplies both channels
        reach = {}
        for (side, net), (t1, t2) in row["tracks"].items():
            if net == SHIELD:
                low, high = spines["left"][row["bulk"]][0], spines["right"][row["bulk"]][1]
                reach[(side, net)] = (low, high)
                tracks[row["bulk"]] += [("left", t1, t2), ("right", t1, t2)]
                continue
            low, high = ends.get((side, net), (None, None))
            if low is None:
                continue
            for channel in ("left", "right"):
                if net in spines[channel]:
                    x1, x2 = spines[channel][net]
                    low, high = min(low, x1), max(high, x2)
                    tracks[net].append((channel, t1, t2))
            reach[(side, net)] = (low, high)

        # both tracks of a differential pair as long as the longer, so that they load it alike
        for first, second in PAIRS:
            for side in ("down", "up"):
                if (side, first) in reach and (side, second) in reach:
                    low = min(reach[(side, first)][0], reach[(side, second)][0])
                    high = max(reach[(side, first)][1], reach[(side, second)][1])
                    reach[(side, first)] = reach[(side, second)] = (low, high)
        for key, (low, high) in reach.items():
            t1, t2 = row["tracks"][key]
            drawing.box("Metal3", low, t1, high, t2)

    # vdda wells of neighbouring rows are one well
    for lower, upper in zip(rows, rows[1:]):
        if lower["bulk"] == "VDDA" and upper["bulk"] == "VDDA":
            drawing.box("NWell", max(lower["left"], upper["left"]) - WELL, lower["top"],
                        min(lower["right"], upper["right"]) + WELL, upper["base"])

    # spines, each port labelled on its own
    for channel in ("left", "right"):
        for net, (x1, x2) in spines[channel].items():
            spans = [(t1, t2) for side, t1, t2 in tracks[net] if side == channel]
            low = min(t1 for t1, _ in spans)
            high = max(t2 for _, t2 in spans)
            drawing.box("Metal4", x1, low, x2, high)
            for t1, t2 in spans:
                drawing.vias("Via3", x1, t1, x2, t2)
            if net in PORTS:
                drawing.label("Metal4", net, (x1 + x2) // 2, (low + high) // 2)

    drawing.write(path)


if __name__ == "__main__":
    draw(globals().get("output", "build/gds/mdiv_cmp.gds"))
