import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Drawing, um  # noqa: E402

THICK_OXIDE = (44, 0)
INVERTER = "sg13g2_inv_1"
# pins of the kit inverter and the centres of their risers
INVERTER_A = (310, 1520, 625, 1850, 465)
INVERTER_Y = (855, 2650, 1085, 3150, 970)
INVERTER_WIDTH = 1440

# unit as the pmosHV pcell draws it at w = 0.3 um, l = 90 um (nm from its origin)
UNIT_L = "90u"
UNIT_ACTIVE = 90680
PLATE = (340, 90340)
CONTACT = (70, 230)

# an end dummy shares the unit's outer diffusion; its gate is lifted into a pad between rows
END_L = 1000
END_SHIFT = END_L + 380

# rows 15 and 16 are parted by an extra 4 um for the well tie that keeps the array within LU.a
PITCH = 2000
ROWS = 32
MIDDLE = 4000
MARGIN = 1000
BUS, BUS_PITCH = 400, 1000
BITS = ["s0", "s1", "s2", "s3", "s4", "s5", "sc"]

TRACK, TRACK_SPACE = 500, 600
TAP = 1000
CLEAR = 800
GAP = 1200
GROUP_GAP = 3000
WELL = 600
SPINE, POWER_SPINE, SPINE_SPACE = 700, 2000, 800


def pmos(w, l, drain, gate, source):
    return {"kind": "pmosHV", "w": w, "l": l, "d": drain, "g": gate, "s": source}


def nmos(w, l, drain, gate, source):
    return {"kind": "nmosHV", "w": w, "l": l, "d": drain, "g": gate, "s": source}


def pattern():
    """net of every unit slot, (column, row); each bit takes slots in pairs that are point-symmetric
    about the array's centre, spread by the ruler sequence, with bit 0 and the centring unit as the
    pair next to the centre"""
    slots = {}
    for row in range(ROWS):
        step = (row + ROWS // 2 + 1) % ROWS
        zeros = 5 if step == 0 else (step & -step).bit_length() - 1
        if zeros == 5:
            slots[(0, row)], slots[(1, ROWS - 1 - row)] = "s0", "sc"
        else:
            slots[(0, row)] = slots[(1, ROWS - 1 - row)] = BITS[5 - zeros]
    return slots


def row_y(y0, row):
    return y0 + (row + 1) * PITCH + (MIDDLE if row >= ROWS // 2 else 0)


def thick_oxide(drawing, x1, y1, x2, y2):
    drawing.top.shapes(drawing.layout.layer(*THICK_OXIDE)).insert(db.Box(x1, y1, x2, y2))


def draw_array(drawing, x0, y0):
    """units, dummies and the drain buses; returns the buses, the array's top and its pb line"""
    slots = pattern()
    left = x0 + END_SHIFT
    channel = left + UNIT_ACTIVE + BUS_PITCH
    buses = {}
    for index, net in enumerate(BITS):
        buses[(0, net)] = channel + index * BUS_PITCH
        buses[(1, net)] = channel + (len(BITS) + index) * BUS_PITCH + BUS_PITCH
    right = buses[(1, BITS[-1])] + BUS + BUS_PITCH
    columns = [left, right]
    outer = [left - END_SHIFT, right + UNIT_ACTIVE + END_SHIFT]
    bottom, top = y0 - 2700, row_y(y0, ROWS) + 2700
    gap = row_y(y0, ROWS // 2 - 1)

    for column, x in enumerate(columns):
        for row in range(-1, ROWS + 1):
            y = row_y(y0, row)
            drawing.pcell("pmosHV", {"w": "0.3u", "l": UNIT_L, "ng": "1"}, x, y)

            # end dummy on the outer side, all its terminals on vdda through the bar
            end = x - END_SHIFT if column == 0 else x + UNIT_ACTIVE - 300
            drawing.pcell("pmosHV", {"w": "0.3u", "l": "1u", "ng": "1"}, end, y)
            drawing.box("GatPoly", end + 340, y + 480, end + 340 + END_L, y + 1020)
            drawing.vias("Cont", end + 340, y + 620, end + 340 + END_L, y + 940, inset_x=420, inset_y=80)

            if row in (-1, ROWS):
                # dummy row: gate contacted outside the array, then covered by the vdda sheet
                if row == ROWS:
                    drawing.box("GatPoly", x + PLATE[0], y + 480, x + PLATE[1], y + 1200)
                    drawing.vias("Cont", x + PLATE[0], y + 720, x + PLATE[1], y + 1040, inset_x=100, inset_y=80)
                else:
                    drawing.box("GatPoly", x + PLATE[0], y - 900, x + PLATE[1], y - 180)
                    drawing.vias("Cont", x + PLATE[0], y - 780, x + PLATE[1], y - 460, inset_x=100, inset_y=80)
                continue

            # drain stub into its own bus
            bus = buses[(column, slots[(column, row)])]
            if column == 0:
                drawing.box("Metal1", x + UNIT_ACTIVE - 230, y, bus + BUS, y + 300)
            else:
                drawing.box("Metal1", bus, y, x + CONTACT[1], y + 300)
            drawing.vias("Via1", bus, y, bus + BUS, y + 300)

        # a gate plate over each half, contacted next to the well tie between them
        drawing.box("GatPoly", x + PLATE[0], row_y(y0, 0) - 180, x + PLATE[1], gap + 1400)
        drawing.box("GatPoly", x + PLATE[0], gap + 4600, x + PLATE[1], row_y(y0, ROWS - 1) + 480)
        for y1 in (gap + 900, gap + 4600):
            drawing.vias("Cont", x + 2000, y1, x + 12000, y1 + 500, inset_x=100, inset_y=100)
            drawing.stack("Metal1", "Metal3", x + 2000, y1, x + 12000, y1 + 500)

    # vdda bars at the outer ends, sheets over the dummy rows with the well ties beyond them
    drawing.box("Metal1", outer[0], bottom, left + CONTACT[1], top)
    drawing.box("Metal1", right + UNIT_ACTIVE - CONTACT[1], bottom, outer[1], top)
    drawing.box("Metal1", outer[0], bottom, outer[1], y0 + 300)
    drawing.box("Metal1", outer[0], top - 2700, outer[1], top)
    drawing.ntap(outer[0], bottom, outer[1], bottom + 1000)
    drawing.ntap(outer[0], top - 1000, outer[1], top)
    drawing.ntap(outer[0], gap + 2500, outer[1], gap + 3500)

    # one well and one thick-oxide region over everything: the pcells' own leave gaps between rows
    # under NW.b and TGO.e, and a tie inside thick oxide needs 0.62 um of well around it (NW.e1)
    drawing.box("NWell", outer[0] - MARGIN, bottom - MARGIN, outer[1] + MARGIN, top + MARGIN)
    thick_oxide(drawing, outer[0] - MARGIN, bottom - MARGIN, outer[1] + MARGIN, top + MARGIN)

    # buses rise from their lowest unit
    lowest = {}
    for (column, row), net in slots.items():
        y = row_y(y0, row)
        lowest[(column, net)] = min(lowest.get((column, net), y), y)

    pb = (gap + 900, gap + 5100, right + 12000)

    buses = {key: x for key, x in buses.items() if key in lowest}
    return {"buses": buses, "lowest": lowest, "top": top + MARGIN, "pb": pb,
            "sheet": (right, top - 1000, right + UNIT_ACTIVE, top), "right": outer[1] + MARGIN}


def place_row(drawing, groups, x, y, above, below=()):
    """groups of (bulk, devices) from x with their origins at y, each device's pins risen to its tracks;
    returns the tracks as net: [y1, y2, x1, x2], the ties as (bulk, y1, y2, x1, x2) and the right end"""
    height = max(um(device["w"]) for _, devices in groups for device in devices)
    tracks = {}
    level = y + height + 1400 + CLEAR
    for net in above:
        tracks[net] = [level, level + TRACK, None, None]
        level += TRACK + TRACK_SPACE
    level = y - 900 - CLEAR
    for net in below:
        tracks[net] = [level - TRACK, level, None, None]
        level -= TRACK + TRACK_SPACE
    tie_top = level + TRACK_SPACE - CLEAR if below else y - 900 - CLEAR
    tie = (tie_top - TAP, tie_top)

    ties = []
    cursor = x
    for bulk, devices in groups:
        start = cursor
        for device in devices:
            found = drawing.mos(device["kind"], device["w"], device["l"], 1, cursor + 1800, y)
            pins = [(device["s"], found["s"], False), (device["d"], found["d"], True), (device["g"], found["g"], True)]
            for net, (x1, y1, x2, y2), up in pins:
                centre = (x1 + x2) // 2
                if not up and net == bulk:
                    drawing.box("Metal2", centre - 200, tie[0], centre + 200, y2)
                    continue
                t1, t2 = tracks[net][:2]
                if up:
                    drawing.box("Metal2", centre - 200, y1, centre + 200, t2)
                else:
                    drawing.box("Metal2", centre - 200, t1, centre + 200, y2)
                drawing.vias("Via2", centre - 200, t1, centre + 200, t2)
                reach(tracks[net], centre - 300, centre + 300)
            cursor = found["cell"].right + GAP
        end = cursor - GAP

        if bulk == "VSS":
            drawing.pcell("ptap1", {"w": f"{(end - start) / 1000:.2f}u", "l": "1u"}, start, tie[0])
        else:
            drawing.ntap(start, tie[0], end, tie[1])
            drawing.box("NWell", start - WELL, tie[0] - WELL, end + WELL, y + height + 620)
        drawing.stack("Metal1", "Metal3", start, tie[0], end, tie[1])
        ties.append((bulk, tie[0], tie[1], start, end))
        cursor += GROUP_GAP - GAP
    return tracks, ties, cursor - GROUP_GAP


def reach(track, x1, x2):
    track[2] = x1 if track[2] is None else min(track[2], x1)
    track[3] = x2 if track[3] is None else max(track[3], x2)


def inverter(drawing, cell, x, y):
    drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))


def draw(path):
    drawing = Drawing("mdiv_trim")
    library = db.Layout()
    library.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    cell = drawing.layout.create_cell(INVERTER)
    cell.copy_tree(library.cell(INVERTER))

    spans = []
    array = draw_array(drawing, 4000, 3900)

    # steering pairs above the array, sources on the bus tracks below, gates to the channel
    steering = []
    for bit in range(6):
        steering.append(pmos("1u", "0.45u", "TRIMA", f"ga{bit}", f"s{bit}"))
        steering.append(pmos("1u", "0.45u", "TRIMB", f"gb{bit}", f"s{bit}"))
    steering.append(pmos("1u", "0.45u", "TRIMA", "gac", "sc"))
    steering.append(pmos("1u", "0.45u", "VSS", "gbc", "sc"))
    gates = [f"ga{bit}" for bit in range(6)] + ["gac"] + [f"gb{bit}" for bit in range(6)] + ["gbc"]
    below = list(reversed(BITS))
    base = array["top"] + 2 * CLEAR + TAP + len(below) * (TRACK + TRACK_SPACE) + 900 + CLEAR
    tracks, ties, _ = place_row(drawing, [("VDDA", steering)], 9000, base, ["TRIMA", "TRIMB", "VSS"] + gates, below)
    drawing.box("NWell", 9000 - WELL, array["top"] - WELL, ties[0][4] + WELL, ties[0][1])

    # bus tracks reach both bus sets; the array's vdda and the row's tie go to the channel
    for (column, net), x in array["buses"].items():
        t1, t2 = tracks[net][:2]
        drawing.box("Metal2", x, array["lowest"][(column, net)], x + BUS, t2)
        drawing.vias("Via2", x, t1, x + BUS, t2)
        reach(tracks[net], x, x + BUS)
    for net in ("TRIMA", "TRIMB"):
        reach(tracks[net], 0, 0)
    vdda_lines = []
    hops = [("VDDA", ties[0][1], ties[0][2]), ("VDDA", array["sheet"][1], array["sheet"][3])]
    drawing.box("Metal3", ties[0][3], ties[0][1], array["right"] + 2000, ties[0][2])
    drawing.box("Metal3", array["sheet"][0], array["sheet"][1], array["right"] + 2000, array["sheet"][3])
    drawing.stack("Metal1", "Metal3", *array["sheet"])

    # spine channel right of the array
    channel = array["right"] + 3000
    spine_x = {"VDDA": (channel, channel + POWER_SPINE)}
    x = channel + POWER_SPINE + SPINE_SPACE
    for net in gates + ["caln_h", "cal_h", "clkb_h"]:
        spine_x[net] = (x, x + SPINE)
        x += SPINE + SPINE_SPACE
    column = x + 3000

    # shifters, one strip each, bit 0 at the bottom
    shifters = [(f"TN{bit}", f"ga{bit}", f"gb{bit}") for bit in range(6)]
    shifters += [("CENN", "gac", "gbc"), ("CALN", "caln_h", "cal_h"), ("CLKN", "clk_h", "clkb_h")]
    strip_tracks = []
    right_edge = None
    level = 1500 + TAP + CLEAR + 900
    vss_lines, vddl_rails = [], []
    for index, (port, out, outb) in enumerate(shifters):
        inb = f"inb{index}"
        groups = [("VDDA", [pmos("0.3u", "1u", outb, out, "VDDA"), pmos("0.3u", "1u", out, outb, "VDDA")]),
                  ("VSS", [nmos("1u", "0.45u", outb, port, "VSS"), nmos("1u", "0.45u", out, inb, "VSS")])]
        found, ties, end = place_row(drawing, groups, column, level, [out, outb, port, inb])
        vdda_lines.append((ties[0][3], ties[0][1], ties[0][2]))

        # kit inverter on vddl, its ground rail on the nmos tie
        cell_x = end + GROUP_GAP
        cell_y = (ties[1][1] + ties[1][2]) // 2
        inverter(drawing, cell, cell_x, cell_y)
        for net, (x1, y1, x2, y2, middle) in ((port, INVERTER_A), (inb, INVERTER_Y)):
            centre = cell_x + middle
            drawing.vias("Via1", cell_x + x1, cell_y + y1, cell_x + x2, cell_y + y2, inset_x=20, inset_y=50)
            t1, t2 = found[net][:2]
            drawing.box("Metal2", centre - 145, cell_y + y1, centre + 145, t2)
            drawing.vias("Via2", centre - 145, t1, centre + 145, t2, inset_x=50)
            reach(found[net], centre - 300, centre + 300)
        rail = cell_x + INVERTER_WIDTH
        drawing.box("Metal1", rail, cell_y - 220, rail + 2400, cell_y + 220)
        drawing.stack("Metal1", "Metal3", rail + 600, cell_y - 220, rail + 2400, cell_y + 220)
        drawing.box("Metal1", rail, cell_y + 3560, rail + 6000, cell_y + 4000)
        vss_lines.append((ties[1][1], ties[1][2], ties[1][3]))
        vddl_rails.append(cell_y + 3560)
        right_edge = rail + 6000

        strip_tracks.append((port, out, outb, found))
        top = max(track[1] for track in found.values())
        level = top + 2 * CLEAR + TAP + 900 + WELL

    # supply spines right of the inverters
    vddl_x = (right_edge - 2000, right_edge)
    vss_x = (right_edge + 1000, right_edge + 1000 + POWER_SPINE)
    edge = vss_x[1] + 2000
    for rail in vddl_rails:
        drawing.stack("Metal1", "Metal4", vddl_x[0], rail, vddl_x[1], rail + 440)

    # cal and latch clock drivers on top
    drivers = [("VDDA", [pmos("2u", "0.45u", "CALH", "caln_h", "VDDA"), pmos("2u", "0.45u", "CALHB", "cal_h", "VDDA"),
                         pmos("2u", "0.45u", "LCLK", "clkb_h", "VDDA")]),
               ("VSS", [nmos("1u", "0.45u", "CALH", "caln_h", "VSS"), nmos("1u", "0.45u", "CALHB", "cal_h", "VSS"),
                        nmos("1u", "0.45u", "LCLK", "clkb_h", "VSS")])]
    driver_tracks, ties, end = place_row(drawing, drivers, column, level, ["CALH", "CALHB", "LCLK", "caln_h", "cal_h", "clkb_h"])
    vdda_lines.append((ties[0][3], ties[0][1], ties[0][2]))
    vss_lines.append((ties[1][1], ties[1][2], ties[1][3]))
    top = max(max(track[1] for track in driver_tracks.values()), max(track[1] for track in tracks.values())) + 2000

    # tracks to their spines, ports to the edges
    joins = {}
    for port, out, outb, found in strip_tracks:
        for net in (out, outb):
            if net in spine_x:
                reach(found[net], spine_x[net][0], spine_x[net][1])
                joins.setdefault(net, []).append((found[net][0], found[net][1], "Via3"))
        reach(found[port], edge, edge)
        drawing.label("Metal3", port, edge - 300, (found[port][0] + found[port][1]) // 2)
        spans.extend(found.values())
    for net in gates + ["VSS"]:
        reach(tracks[net], array["right"] + 2000, array["right"] + 2000)
        hops.append((net, tracks[net][0], tracks[net][1]))
    for net in ("caln_h", "cal_h", "clkb_h"):
        reach(driver_tracks[net], spine_x[net][0], spine_x[net][1])
        joins.setdefault(net, []).append((driver_tracks[net][0], driver_tracks[net][1], "Via3"))
    spans.extend(tracks.values())
    spans.extend(driver_tracks.values())
    for net in ("TRIMA", "TRIMB"):
        drawing.label("Metal3", net, 300, (tracks[net][0] + tracks[net][1]) // 2)

    # driver outputs up to the top edge
    for index, net in enumerate(("CALH", "CALHB", "LCLK")):
        t1, t2 = driver_tracks[net][:2]
        x1 = end - 6000 + index * 2000
        drawing.box("Metal4", x1, t1, x1 + SPINE, top)
        drawing.vias("Via3", x1, t1, x1 + SPINE, t2)
        reach(driver_tracks[net], x1, x1 + SPINE)
        drawing.label("Metal4", net, x1 + SPINE // 2, top - 300)

    # pb from the plates to the port edge
    drawing.box("Metal3", 0, array["pb"][0], array["pb"][2], array["pb"][1])
    drawing.label("Metal3", "PB", 300, (array["pb"][0] + array["pb"][1]) // 2)

    # lines from the steering side cross the channel on metal5, over the shifters' tracks;
    # vss of the dump device goes on to its spine beyond the inverters
    spine_x["VSS"] = vss_x
    for net, t1, t2 in hops:
        x1, x2 = spine_x[net]
        drawing.stack("Metal3", "Metal5", array["right"] + 1000, t1, array["right"] + 2000, t2)
        drawing.box("Metal5", array["right"] + 1000, t1, x2, t2)
        if net not in ("VDDA", "VSS"):
            joins.setdefault(net, []).append((t1, t2, "Via4"))
        else:
            drawing.vias("Via4", x1, t1, x2, t2)

    for net, joined in joins.items():
        x1, x2 = spine_x[net]
        drawing.box("Metal4", x1, min(t[0] for t in joined), x2, max(t[1] for t in joined))
        for t1, t2, via in joined:
            drawing.vias(via, x1, t1, x2, t2)

    # supplies
    drawing.box("Metal4", spine_x["VDDA"][0], 0, spine_x["VDDA"][1], max(y2 for _, _, y2 in hops[:2] + vdda_lines))
    for x1, y1, y2 in vdda_lines:
        drawing.box("Metal3", min(x1, spine_x["VDDA"][0]), y1, max(x1, spine_x["VDDA"][1]), y2)
        drawing.vias("Via3", spine_x["VDDA"][0], y1, spine_x["VDDA"][1], y2)
    drawing.box("Metal4", vss_x[0], 0, vss_x[1], max([tracks["VSS"][1]] + [line[1] for line in vss_lines]))
    for y1, y2, x1 in vss_lines:
        drawing.box("Metal3", x1, y1, vss_x[1], y2)
        drawing.vias("Via3", vss_x[0], y1, vss_x[1], y2)
    drawing.box("Metal4", vddl_x[0], 0, vddl_x[1], max(vddl_rails) + 440)
    for net, (x1, x2) in (("VDDA", spine_x["VDDA"]), ("VSS", vss_x), ("VDDL", vddl_x)):
        drawing.label("Metal4", net, (x1 + x2) // 2, 300)

    for y1, y2, x1, x2 in spans:
        drawing.box("Metal3", x1, y1, x2, y2)

    drawing.write(path)


if __name__ == "__main__":
    draw(globals().get("output", "build/gds/mdiv_trim.gds"))
