import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Drawing  # noqa: E402

# a side's devices and capacitors; b's are their mirror images about the axis
DEVICES = [
    {"name": "xfa", "d": "FA", "g": "GA", "s": "MA"},
    {"name": "xca", "d": "COL2", "g": "CASG", "s": "K2"},
]
CAPS = [
    {"name": "xcfa", "top": "MA", "bottom": "GA"},
    {"name": "xcca", "top": "COL2", "bottom": "VSS"},
]
MIRROR = {"FA": "FB", "GA": "GB", "MA": "MB", "COL2": "COL3", "K2": "K3", "CASG": "CASG", "VSS": "VSS"}
W, L, NG = "20u", "0.6u", 4

# capacitor row at the bottom, pins on its top side
CAP = 30000
CAP_PITCH = 33000
PIN = (31600, 33600)
START = 10000

# metal3 tracks and metal1 tie strips, from the capacitors up to the port edge
TRACK, TRACK_SPACE = 500, 600
CAP_TRACKS = ["GA", "COL2", "COL3", "GB"]
SOURCE_TRACK = 41900
DEVICE_Y = 44000
UP_TRACKS = ["FA", "GA", "COL2", "CASG", "COL3", "GB", "FB"]
UP_START = 51200

# spines on metal4 in the left channel join a net's tracks; the left edge ports are their ends
CHANNEL = ["VSS", "COL2", "GA", "COL3", "GB"]
SPINE, SPINE_SPACE = 700, 800
LEFT_PORTS = ["FA", "FB", "CASG"]


def tracks():
    placed = {}
    y = 34600
    for net in CAP_TRACKS:
        placed[("cap", net)] = (y, y + TRACK)
        y += TRACK + TRACK_SPACE
    placed[("tie", "VSS")] = (y + 400, y + 1400)
    placed[("source", None)] = (SOURCE_TRACK, SOURCE_TRACK + TRACK)
    y = UP_START
    for net in UP_TRACKS:
        placed[("up", net)] = (y, y + TRACK)
        y += TRACK + TRACK_SPACE
    placed[("top tie", "VSS")] = (y + 400, y + 1400)
    return placed, y + 2400


def draw(path):
    drawing = Drawing("mdiv_follow")
    placed, top_edge = tracks()
    right_edge = START + 3 * CAP_PITCH + CAP + 600 + 2000
    axis = (START - 600 + START + 3 * CAP_PITCH + CAP + 600) // 2

    def mirror(x1, x2):
        return 2 * axis - x2, 2 * axis - x1

    # (net, x centre, y from, y to, with a via2 at the top) of every metal2 riser
    risers = []

    # capacitors: bottom plate up on a metal5 tab, top plate over to a metal5 island
    for index, cap in enumerate(CAPS):
        x = START + index * CAP_PITCH
        tabs = [(cap["bottom"], x + 1000, x + 4000, "Metal5"), (cap["top"], x + CAP - 4000, x + CAP - 1000, "TopMetal1")]
        for side in ("a", "b"):
            origin = x if side == "a" else mirror(x, x + CAP)[0]
            drawing.pcell("cmim", {"w": "30u", "l": "30u"}, origin, 0)
            for net, x1, x2, plate in tabs:
                if side == "b":
                    net = MIRROR[net]
                    x1, x2 = mirror(x1, x2)
                if plate == "Metal5":
                    drawing.box("Metal5", x1, CAP, x2, PIN[1])
                else:
                    drawing.box("TopMetal1", x1, CAP - 1000, x2, PIN[1])
                    drawing.vias("TopVia1", x1, PIN[0], x2, PIN[1], inset_x=420, inset_y=420)
                drawing.stack("Metal2", "Metal5", x1, PIN[0], x2, PIN[1])
                risers.append((net, (x1 + x2) // 2, PIN[1], None))

    # follower and cascode a on the left, their mirror images on the right
    spines = {}
    cells = []
    for index, device in enumerate(DEVICES):
        x = START + index * CAP_PITCH + CAP // 2 - 2110
        for side in ("a", "b"):
            origin = x if side == "a" else mirror(x, x + 4220)[0]
            pins = drawing.mos("nmosHV", W, L, NG, origin, DEVICE_Y, gate="left" if side == "a" else "right")
            cells.append(pins["cell"])
            nets = {key: device[key] if side == "a" else MIRROR[device[key]] for key in "dgs"}
            for key in "dg":
                x1, _, x2, y2 = pins[key]
                risers.append((nets[key], (x1 + x2) // 2, y2, "up"))
            x1, y1, x2, _ = pins["s"]
            centre = (x1 + x2) // 2
            t1, t2 = placed[("source", None)]
            drawing.box("Metal2", centre - 200, t1, centre + 200, y1)
            drawing.vias("Via2", centre - 200, t1, centre + 200, t2)
            spines[nets["s"]] = centre

    # one thick-oxide region over the row, so the pcells' own leave no gaps between devices
    drawing.box("ThickGateOx", min(cell.left for cell in cells), min(cell.bottom for cell in cells),
                max(cell.right for cell in cells), max(cell.top for cell in cells))

    # source tracks: ma joins the follower's source to its capacitor's top plate
    t1, t2 = placed[("source", None)]
    for net, centre in spines.items():
        ends = [centre] + [x for riser_net, x, _, _ in risers if riser_net == net]
        drawing.box("Metal3", min(ends) - 600, t1, max(ends) + 600, t2)

    # substrate tie strips on both sides of the row, metal1 only so that risers cross them
    channel = {net: (1000 + index * (SPINE + SPINE_SPACE), 1000 + index * (SPINE + SPINE_SPACE) + SPINE)
               for index, net in enumerate(CHANNEL)}
    tie_left = START - 600
    for key in (("tie", "VSS"), ("top tie", "VSS")):
        t1, t2 = placed[key]
        drawing.pcell("ptap1", {"w": f"{(right_edge - 2000 - tie_left) / 1000:.2f}u", "l": "1u"}, tie_left, t1)
        drawing.box("Metal1", channel["VSS"][0], t1, right_edge - 2000, t2)
        drawing.stack("Metal1", "Metal4", channel["VSS"][0], t1, channel["VSS"][1], t2)

    # risers to their tracks
    lengths = {}
    for net, centre, y, kind in risers:
        if net == "VSS":
            t1, t2 = placed[("tie", "VSS")]
            drawing.box("Metal2", centre - 200, y, centre + 200, t2)
            drawing.vias("Via1", centre - 200, t1, centre + 200, t2)
            continue
        key = ("source", None) if net in spines else ("up" if kind else "cap", net)
        t1, t2 = placed[key]
        drawing.box("Metal2", centre - 200, y, centre + 200, t2)
        drawing.vias("Via2", centre - 200, t1, centre + 200, t2)
        if net not in spines:
            lengths[key] = max(lengths.get(key, 0), centre + 300)

    # tracks run from the left edge to their last riser
    for (kind, net), end in lengths.items():
        t1, t2 = placed[(kind, net)]
        start = channel[net][0] if net in channel else 0
        drawing.box("Metal3", start, t1, end, t2)
        if net in channel:
            drawing.vias("Via3", channel[net][0], t1, channel[net][1], t2)
        if net in LEFT_PORTS:
            drawing.label("Metal3", net, 250, (t1 + t2) // 2)

    # left channel spines, ports at their ends
    for net, (x1, x2) in channel.items():
        kinds = [kind for kind, name in placed if name == net]
        low = min(placed[(kind, net)][0] for kind in kinds)
        high = max(placed[(kind, net)][1] for kind in kinds)
        drawing.box("Metal4", x1, low, x2, high)
        drawing.label("Metal4", net, (x1 + x2) // 2, (low + high) // 2)

    # spines from the source track up to the port edge facing the quad
    t1, _ = placed[("source", None)]
    for net, centre in spines.items():
        drawing.box("Metal4", centre - 500, t1, centre + 500, top_edge)
        drawing.vias("Via3", centre - 500, t1, centre + 500, t1 + TRACK, inset_y=50)
        drawing.label("Metal4", net, centre, top_edge - 500)

    drawing.write(path)


if __name__ == "__main__":
    draw(globals().get("output", "build/gds/mdiv_follow.gds"))
