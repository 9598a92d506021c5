import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Drawing  # noqa: E402

# npn13G2 Nx=4 as the PCell draws it, relative to its origin (nm)
UNIT_LEFT, UNIT_BOTTOM, UNIT_RIGHT, UNIT_TOP = -3350, -3330, 8900, 3780
PIN_C = (-925, 1020, 6475, 1460)
PIN_B = (-975, -1260, 6525, -1020)
PIN_E = (-925, -785, 6475, 770)
RING = (-3150, 8700)
RING_BOTTOM = (-3130, -2630)
RING_TOP = (3080, 3580)

# units abut in x; rows leave a channel for the collector and base bands
PITCH_X = UNIT_RIGHT - UNIT_LEFT
PITCH_Y = 12700

# one diode a row, mirrored about the middle, so every diode's centroid is the array's centre;
# each stack holds one outer and one inner pair of rows, so a quadratic gradient across the
# rows leaves a quarter of what the order d1 d2 d3 d4 would; dummy rows and end columns around
ROWS = [None, "D1", "D3", "D4", "D2", "D2", "D4", "D3", "D1", None]
COLUMNS = 8
ACTIVE = range(1, COLUMNS - 1)

# collector, base and emitter nets of each diode
NETS = {
    "D1": ("C", "C", "MA"),
    "D2": ("K2", "MA", "VSS"),
    "D3": ("K3", "MB", "VSS"),
    "D4": ("D", "D", "MB"),
}

# bands relative to a row's origin: emitter over the unit, collector in the channel above, base below
BAND_E = (-1600, 1600)
RISER = (2000, 3550)
BAND_C = (3980, 6380)
BAND_B = (-5930, -3530)

# topmetal1 trunks over the active columns, mirrored about the middle, emitter return in the middle
TRUNK = 3500
TRUNK_SPACE = 1640
SIDE = ["K2", "C", "MA", "MB", "D", "K3"]
MIDDLE = 5000


def trunks():
    """(net, x1, x2) of every trunk"""
    left = UNIT_LEFT + ACTIVE[0] * PITCH_X
    right = UNIT_RIGHT + ACTIVE[-1] * PITCH_X
    centre = (left + right) // 2
    placed = [("VSS", centre - MIDDLE // 2, centre + MIDDLE // 2)]
    x = centre - MIDDLE // 2 - TRUNK_SPACE
    for net in reversed(SIDE):
        placed.append((net, x - TRUNK, x))
        placed.append((net, 2 * centre - x, 2 * centre - x + TRUNK))
        x -= TRUNK + TRUNK_SPACE
    if x < left:
        raise ValueError("trunks do not fit over the active columns")
    return placed


def draw(path):
    drawing = Drawing("mdiv_quad")
    left = UNIT_LEFT + ACTIVE[0] * PITCH_X
    right = UNIT_RIGHT + ACTIVE[-1] * PITCH_X
    placed = trunks()

    for row, diode in enumerate(ROWS):
        y = row * PITCH_Y
        # every unit's ring contacted into metal1 strips along the row, which the emitter
        # return trunk takes to VSS, so no N+ area is more than a few um from a tie
        for ring in (RING_BOTTOM, RING_TOP):
            drawing.box("Metal1", RING[0], y + ring[0], (COLUMNS - 1) * PITCH_X + RING[1], y + ring[1])
            for column in range(COLUMNS):
                x = column * PITCH_X
                drawing.vias("Cont", x + RING[0], y + ring[0], x + RING[1], y + ring[1], inset_x=70, inset_y=70)
            for net, x1, x2 in placed:
                if net == "VSS":
                    drawing.stack("Metal1", "Metal5", x1, y + ring[0] - 80, x2, y + ring[1] + 80)
                    drawing.vias("TopVia1", x1, y + ring[0] - 80, x2, y + ring[1] + 80, inset_x=420, inset_y=100)

        for column in range(COLUMNS):
            x = column * PITCH_X
            drawing.pcell("npn13G2", {"Nx": 4}, x, y)
            if diode is None or column not in ACTIVE:
                # dummy: collector, base and emitter tied on metal1 to the substrate strip
                drawing.box("Metal1", x + 800, y + RING_BOTTOM[0], x + 1050, y + PIN_C[3])
                drawing.vias("Via1", x + 800, y - 300, x + 1050, y + 300, inset_x=30, inset_y=50)
                continue

            # collector up and base down on metal2 into their bands
            drawing.vias("Via1", x + PIN_C[0], y + PIN_C[1], x + PIN_C[2], y + PIN_C[3])
            drawing.box("Metal2", x + PIN_C[0], y + PIN_C[1], x + PIN_C[2], y + PIN_C[3])
            drawing.box("Metal2", x + RISER[0], y + PIN_C[1], x + RISER[1], y + BAND_C[1])
            drawing.vias("Via1", x + PIN_B[0], y + PIN_B[1], x + PIN_B[2], y + PIN_B[3], inset_y=25)
            drawing.box("Metal2", x + PIN_B[0], y + PIN_B[1], x + PIN_B[2], y - 1030)
            drawing.box("Metal2", x + RISER[0], y + BAND_B[0], x + RISER[1], y - 1030)

            # emitter up into its band
            drawing.vias("Via2", x + PIN_E[0], y + PIN_E[1], x + PIN_E[2], y + PIN_E[3])
            drawing.vias("Via3", x + PIN_E[0], y + BAND_E[0], x + PIN_E[2], y + BAND_E[1])

        if diode is None:
            # a VSS band where a diode row would have its outer band, so that the outer
            # rows see the same neighbours as the inner ones
            band = BAND_C if row == 0 else BAND_B
            for metal in ("Metal2", "Metal3", "Metal4"):
                drawing.box(metal, left, y + band[0], right, y + band[1])
            for net, x1, x2 in placed:
                if net == "VSS":
                    drawing.vias("Via2", x1, y + band[0], x2, y + band[1])
                    drawing.vias("Via3", x1, y + band[0], x2, y + band[1])
                    drawing.vias("Via4", x1, y + band[0], x2, y + band[1])
                    drawing.box("Metal5", x1, y + band[0], x2, y + band[1])
                    drawing.vias("TopVia1", x1, y + band[0], x2, y + band[1], inset_x=420, inset_y=100)
            continue

        # bands along the active columns
        collector, base, emitter = NETS[diode]
        for band in (BAND_C, BAND_B):
            for metal in ("Metal2", "Metal3", "Metal4"):
                drawing.box(metal, left, y + band[0], right, y + band[1])
            for column in ACTIVE:
                x = column * PITCH_X
                drawing.vias("Via2", x + PIN_C[0], y + band[0], x + PIN_C[2], y + band[1])
                drawing.vias("Via3", x + PIN_C[0], y + band[0], x + PIN_C[2], y + band[1])
        drawing.box("Metal3", left, y + BAND_E[0], right, y + BAND_E[1])
        drawing.box("Metal4", left, y + BAND_E[0], right, y + BAND_E[1])

        # taps where a trunk crosses a band of its own net
        for net, x1, x2 in placed:
            for band, band_net in ((BAND_C, collector), (BAND_B, base), (BAND_E, emitter)):
                if band_net != net:
                    continue
                drawing.vias("Via4", x1, y + band[0], x2, y + band[1])
                drawing.box("Metal5", x1, y + band[0], x2, y + band[1])
                drawing.vias("TopVia1", x1, y + band[0], x2, y + band[1], inset_x=420, inset_y=100)

    # trunks run from the lowest band to the port edge below the array
    bottom = UNIT_BOTTOM - 4000
    top = (len(ROWS) - 2) * PITCH_Y + BAND_C[1] + 500
    for net, x1, x2 in placed:
        end = len(ROWS) * PITCH_Y if net == "VSS" else top
        drawing.box("TopMetal1", x1, bottom, x2, end)
        drawing.label("TopMetal1", net, (x1 + x2) // 2, bottom + 1000)

    # substrate ties along the port edge, on the emitter return
    tie_y = UNIT_BOTTOM - 3000
    for net, x1, x2 in placed:
        if net != "VSS":
            continue
        for x in range(x1 + 500, x2 - 1500, 1500):
            drawing.pcell("ptap1", {"w": "1u", "l": "1u"}, x, tie_y)
            drawing.stack("Metal1", "Metal5", x + 80, tie_y + 80, x + 920, tie_y + 920)
        drawing.box("Metal5", x1, tie_y + 80, x2, tie_y + 920)
        drawing.vias("TopVia1", x1, tie_y + 80, x2, tie_y + 920, inset_x=420, inset_y=100)

    drawing.write(path)


if __name__ == "__main__":
    draw(globals().get("output", "build/gds/mdiv_quad.gds"))
