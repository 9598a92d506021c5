import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Drawing, mos, nmos, pmos, row_ties, um  # noqa: E402

RIGHT_PORTS = ["C", "COL2", "COL3", "MA", "K", "KBIAS", "PB", "VCP", "CASG", "CALH", "CALHB"]
LEFT_PORTS = ["IIN1", "IIN2", "IIN3", "IREF", "IBIAS"]
POWER = ["VDDA", "VSS"]

# a channel's own nets share one track height across the three channels of a row
LOCAL = re.compile(r"^(X|Y|B|Z|F|VN|VP|H|R)([123])$")
ROLES = ["X", "Y", "B", "Z", "F", "VN", "VP", "H", "R"]

# channel columns, each with its own spine lanes at its right side
COLUMN_START = 2000
COLUMN_PITCH = 80000
COLUMN_PART = 64000

SPINE, POWER_SPINE, SPINE_SPACE = 700, 6000, 800
LANE_SPACE = 2000
TRACK, TRACK_SPACE = 500, 600
TAP = 2000
CLEAR = 800
ROW_SPACE = 4000
GAP = 1200
WELL = 600


def channel(index):
    """the four rows of one channel, with its own net names"""
    n = str(index)
    output = ["C", "COL2", "COL3"][index - 1]
    x, y, b, z, f = "X" + n, "Y" + n, "B" + n, "Z" + n, "F" + n
    vn, vp, h, r = "VN" + n, "VP" + n, "H" + n, "R" + n
    # channels 2 and 3 have no rough sink, so a dummy of its size keeps the three rows alike
    sink = nmos("18u", "2u", 2, "MA", x, "VSS") if index == 1 else nmos("18u", "2u", 2, "VSS", "VSS", "VSS")
    matched_n = [nmos("10u", "2u", 1, "VSS", "VSS", "VSS"),
                 nmos("20u", "2u", 2, x, x, "VSS"),
                 nmos("20u", "2u", 2, b, x, "VSS"),
                 sink,
                 sink,
                 nmos("20u", "2u", 2, b, x, "VSS"),
                 nmos("20u", "2u", 2, x, x, "VSS"),
                 nmos("10u", "2u", 1, "VSS", "VSS", "VSS")]
    other_n = [nmos("20u", "0.5u", 2, "IIN" + n, "CALHB", x),
               nmos("20u", "0.5u", 2, "IIN" + n, "CALH", y),
               nmos("40u", "2u", 4, y, y, "VSS"),
               nmos("80u", "2u", 8, z, vn, b),
               nmos("4u", "2u", 1, vp, x, "VSS"),
               nmos("8u", "2u", 1, vn, vn, r),
               nmos("4u", "2u", 1, r, r, "VSS")]
    matched_p = [pmos("10u", "1u", 1, "VDDA", "VDDA", "VDDA"),
                 pmos("50u", "1u", 5, z, z, "VDDA"),
                 pmos("50u", "1u", 5, f, z, "VDDA"),
                 pmos("50u", "1u", 5, f, z, "VDDA"),
                 pmos("50u", "1u", 5, z, z, "VDDA"),
                 pmos("10u", "1u", 1, "VDDA", "VDDA", "VDDA")]
    other_p = [pmos("100u", "0.5u", 10, output, vp, f),
               pmos("10u", "1u", 1, h, h, "VDDA"),
               pmos("10u", "0.5u", 1, vp, vp, h),
               pmos("10u", "1u", 1, vn, h, "VDDA")]
    return {"matched_n": matched_n, "other_n": other_n, "matched_p": matched_p, "other_p": other_p}


# uncalibrated copies: two units a device, mirrored about the row's middle, a dummy at each end
REF_N = {"R": "AR", "K": "BK", "V": "BV"}
REF_P = {"R": "ER", "1": "ER1", "2": "ER2", "3": "ER3"}


def ref_n(order):
    dummy = nmos("42.5u", "8.5u", 2, "VSS", "VSS", "VSS")
    return [dummy] + [nmos("42.5u", "8.5u", 2, REF_N[key], "IREF", "VSS") for key in order] + [dummy]


def ref_p(order):
    dummy = pmos("42.5u", "8.5u", 2, "VDDA", "VDDA", "VDDA")
    return [dummy] + [pmos("42.5u", "8.5u", 2, REF_P[key], "ZR", "VDDA") for key in order] + [dummy]


CASCODE_N = [nmos("80u", "1u", 8, "IREF", "VCN", "AR"),
             nmos("80u", "1u", 8, "K", "GK", "BK"),
             nmos("80u", "1u", 8, "ZR", "GK", "BV"),
             nmos("2u", "0.5u", 1, "GK", "CALH", "VCN"),
             nmos("2u", "0.5u", 1, "GK", "CALHB", "VSS")]

# xfa1 to xfa4 drawn as one device of four fingers
BIAS_N = [nmos("4u", "2u", 1, "IBIAS", "IBIAS", "VSS"),
          nmos("1u", "2u", 1, "PB", "IBIAS", "VSS"),
          nmos("4u", "2u", 1, "BP", "IBIAS", "VSS"),
          nmos("4u", "2u", 1, "VCP", "IBIAS", "VSS"),
          nmos("16u", "2u", 4, "MA", "IBIAS", "VSS"),
          nmos("1u", "2u", 1, "VCN", "VCN", "VSS"),
          nmos("4u", "0.6u", 1, "CASG", "CASG", "CGB"),
          nmos("20u", "2u", 2, "CGB", "CGB", "VSS")]

CASCODE_P = [pmos("100u", "0.5u", 10, "ZR", "VCP", "ER"),
             pmos("100u", "0.5u", 10, "X1", "VCP", "ER1"),
             pmos("100u", "0.5u", 10, "X2", "VCP", "ER2"),
             pmos("100u", "0.5u", 10, "X3", "VCP", "ER3"),
             pmos("2u", "0.5u", 1, "ZR", "CALH", "VDDA")]

BIAS_P = [pmos("4u", "2u", 1, "BP", "BP", "VDDA"),
          pmos("4u", "2u", 1, "VCN", "BP", "VDDA"),
          pmos("2u", "2u", 1, "VCP", "VCP", "VDDA"),
          pmos("4u", "2u", 1, "CASG", "BP", "VDDA"),
          pmos("4u", "2u", 1, "KB1", "BP", "VDDA"),
          pmos("2u", "0.5u", 1, "KBIAS", "CALHB", "KB1")]


def rows():
    """(bulk, groups, shared) from the bottom; a group is (x or None to follow on, items)"""
    channels = [channel(index) for index in (1, 2, 3)]

    def columns(part):
        return [(COLUMN_START + index * COLUMN_PITCH, channels[index][part]) for index in range(3)]

    return [
        ("VSS", [(COLUMN_START, CASCODE_N), (None, BIAS_N)], False),
        ("VSS", [(COLUMN_START, ref_n("RKVVKR"))], False),
        ("VSS", columns("other_n"), True),
        ("VSS", columns("matched_n"), True),
        ("VDDA", columns("matched_p"), True),
        ("VDDA", columns("other_p"), True),
        ("VDDA", [(COLUMN_START, ref_p("R123321R"))], False),
        ("VDDA", [(COLUMN_START, CASCODE_P), (None, BIAS_P)], False),
    ]


def level(net, shared):
    found = LOCAL.match(net)
    return found.group(1) if shared and found else net


def sides(item):
    return [item["s"]], [item["d"], item["g"]]


def plan():
    """vertical place of every row and its tracks"""
    placed = []
    y = 2000
    for bulk, groups, shared in rows():
        below, above = [], []
        for _, items in groups:
            for item in items:
                down, up = sides(item)
                for nets, keys in ((down, below), (up, above)):
                    for net in nets:
                        if net != bulk and level(net, shared) not in keys:
                            keys.append(level(net, shared))
        row = {"bulk": bulk, "groups": groups, "shared": shared, "base": y, "tracks": {}}
        row["tracks"][("down", bulk)] = (y, y + TAP)
        y += TAP + CLEAR
        for key in reversed(below):
            row["tracks"][("down", key)] = (y, y + TRACK)
            y += TRACK + TRACK_SPACE
        y += CLEAR - TRACK_SPACE + 900
        items = [item for _, group in groups for item in group]
        row["y"] = y
        y += max(um(item["w"]) // item["ng"] for item in items) + 1400 + CLEAR
        for key in above:
            row["tracks"][("up", key)] = (y, y + TRACK)
            y += TRACK + TRACK_SPACE
        y += CLEAR - TRACK_SPACE
        row["tracks"][("up", bulk)] = (y, y + TAP)
        y += TAP
        row["top"] = y
        placed.append(row)
        y += ROW_SPACE
    return placed


def draw(path):
    drawing = Drawing("mdiv_mirror")
    placed = plan()
    segments = {}
    right = 0

    for row in placed:
        y = row["y"]
        pins = []
        cursor = COLUMN_START
        for x, items in row["groups"]:
            cursor = cursor if x is None else x
            for item in items:
                found = drawing.mos(item["type"], item["w"], item["l"], item["ng"], cursor + 1800, y)
                pins += [(item["s"], "down", found["s"]), (item["d"], "up", found["d"]),
                         (item["g"], "up", found["g"])]
                cursor = found["cell"].right + GAP
            if row["shared"] and cursor - GAP > x + COLUMN_PART:
                raise ValueError(f"channel part at {x} runs past its spine lanes")
        left, row["right"] = COLUMN_START, cursor - GAP
        right = max(right, row["right"])

        # risers on metal2 to the tracks on metal3
        ends = {}
        for net, side, (x1, y1, x2, y2) in pins:
            bulk = net == row["bulk"]
            t1, t2 = row["tracks"][(side, row["bulk"] if bulk else level(net, row["shared"]))]
            centre = (x1 + x2) // 2
            if side == "up":
                drawing.box("Metal2", centre - 200, y1, centre + 200, t2)
            else:
                drawing.box("Metal2", centre - 200, t1, centre + 200, y2)
            if not bulk:
                drawing.vias("Via2", centre - 200, t1, centre + 200, t2)
            low, high = ends.get((side, net), (centre - 300, centre + 300))
            ends[(side, net)] = (min(low, centre - 300), max(high, centre + 300))

        row_ties(drawing, row, left, row["right"], ends, tap=f"{TAP / 1000:g}u")

        for (side, net), (low, high) in ends.items():
            key = row["bulk"] if net == row["bulk"] else level(net, row["shared"])
            segments.setdefault(net, []).append([low, high, *row["tracks"][(side, key)]])

    # vdda wells of neighbouring rows are one well
    for lower, upper in zip(placed, placed[1:]):
        if lower["bulk"] == "VDDA" and upper["bulk"] == "VDDA":
            drawing.box("NWell", COLUMN_START - WELL, lower["top"],
                        min(lower["right"], upper["right"]) + WELL, upper["base"])

    lanes = spines(segments, right)
    edge = max(x2 for x1, x2 in lanes.values()) + 1000

    # tracks reach their spine, ports reach their edge
    labelled = set()
    for net, pieces in segments.items():
        for piece in pieces:
            if net in lanes:
                piece[0] = min(piece[0], lanes[net][0])
                piece[1] = max(piece[1], lanes[net][1])
            if net in LEFT_PORTS and net not in labelled:
                piece[0] = 0
                drawing.label("Metal3", net, 500, (piece[2] + piece[3]) // 2)
                labelled.add(net)
            if net in RIGHT_PORTS and net not in labelled:
                piece[1] = edge
                drawing.label("Metal3", net, edge - 500, (piece[2] + piece[3]) // 2)
                labelled.add(net)
            drawing.box("Metal3", piece[0], piece[2], piece[1], piece[3])

    # spines, the supplies full height as trunks
    top = placed[-1]["top"]
    for net, (x1, x2) in lanes.items():
        spans = [piece[2:] for piece in segments[net]]
        if net in POWER:
            drawing.box("Metal4", x1, 0, x2, top + 2000)
            drawing.label("Metal4", net, (x1 + x2) // 2, 1000)
        else:
            drawing.box("Metal4", x1, min(t1 for t1, _ in spans), x2, max(t2 for _, t2 in spans))
        for t1, t2 in spans:
            drawing.vias("Via3", x1, t1, x2, t2)

    missing = set(RIGHT_PORTS + LEFT_PORTS) - labelled
    if missing:
        raise ValueError(f"ports without a track: {sorted(missing)}")
    drawing.write(path)


def spines(segments, right):
    """x of every net on more than one track: a channel's own nets in lanes at its column's right,
    the others in a channel at the cell's right with the supplies outermost"""
    lanes = {}
    for net, pieces in segments.items():
        found = LOCAL.match(net)
        if found and len(pieces) > 1:
            x = (COLUMN_START + (int(found.group(2)) - 1) * COLUMN_PITCH + COLUMN_PART + 1000
                 + ROLES.index(found.group(1)) * (SPINE + SPINE_SPACE))
            lanes[net] = (x, x + SPINE)

    shared = []
    for net in sorted(segments, key=lambda name: min(piece[2] for piece in segments[name])):
        if net in lanes or net in POWER or len(segments[net]) < 2:
            continue
        low = min(piece[2] for piece in segments[net])
        high = max(piece[3] for piece in segments[net])
        for taken in shared:
            if all(high + LANE_SPACE < start or low > end + LANE_SPACE for start, end, _ in taken):
                taken.append((low, high, net))
                break
        else:
            shared.append([(low, high, net)])
    x = max([right] + [x2 for x1, x2 in lanes.values()]) + 3000
    for taken in shared:
        for _, _, net in taken:
            lanes[net] = (x, x + SPINE)
        x += SPINE + SPINE_SPACE
    for net in POWER:
        x += 200
        lanes[net] = (x, x + POWER_SPINE)
        x += POWER_SPINE + SPINE_SPACE
    return lanes


if __name__ == "__main__":
    draw(globals().get("output", "build/gds/mdiv_mirror.gds"))
