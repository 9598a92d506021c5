import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
          "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}

# via size, space in arrays, enclosure by the metal below and above (nm)
VIAS = {
    "Cont": (160, 200, 70, 50),
    "Via1": (190, 290, 50, 50),
    "Via2": (190, 290, 50, 50),
    "Via3": (190, 290, 50, 50),
    "Via4": (190, 290, 50, 50),
    "TopVia1": (420, 420, 100, 420),
    "TopVia2": (900, 1060, 500, 500),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, text, x, y):
        index = self.layout.layer(*LABELS[metal])
        self.top.shapes(index).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def pcell(self, name, params, x, y, rotation=0, mirror=False):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, mirror, x, y)))
        return cell

    def vias(self, via, x1, y1, x2, y2, inset_x=None, inset_y=None):
        """As many vias as fit in the box, the overlap of the two metals, less the enclosures."""
        size, space, below, above = VIAS[via]
        inset = max(below, above)
        inset_x = inset if inset_x is None else inset_x
        inset_y = inset if inset_y is None else inset_y
        x1, x2 = min(x1, x2) + inset_x, max(x1, x2) - inset_x
        y1, y2 = min(y1, y2) + inset_y, max(y1, y2) - inset_y
        columns = (x2 - x1 + space) // (size + space)
        rows = (y2 - y1 + space) // (size + space)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {via} in {x1, y1, x2, y2}")
        x0 = x1 + (x2 - x1 - columns * size - (columns - 1) * space) // 10 * 5
        y0 = y1 + (y2 - y1 - rows * size - (rows - 1) * space) // 10 * 5
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.box(via, x, y, x + size, y + size)

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Metal on every level from lower to upper over the box, with vias between."""
        first, last = STACK.index(lower), STACK.index(upper)
        for position in range(first, last + 1, 2):
            self.box(STACK[position], x1, y1, x2, y2)
        for position in range(first + 1, last, 2):
            self.vias(STACK[position], x1, y1, x2, y2)

    def mos(self, kind, w, l, ng, x, y, gate="left"):
        """A PCell transistor with its fingers joined: sources on a Metal2 bar below, drains on a
        Metal2 bar above, gates on a poly bar above the channel brought out on Metal2 to the left
        (or to the right, for the mirror image of a device)."""
        cell = self.pcell(kind, {"w": w, "l": l, "ng": str(ng)}, x, y)
        metal1 = self.layout.layer(*LAYERS["Metal1"])
        poly = self.layout.layer(*LAYERS["GatPoly"])
        strips = sorted((box for box in (shape.bbox() for shape in cell.shapes(metal1).each())),
                        key=lambda box: box.left)
        gates = sorted((shape.bbox() for shape in cell.shapes(poly).each()), key=lambda box: box.left)
        height = strips[0].top
        # the mirror image takes its source from the rightmost strip
        order = strips if gate == "left" else strips[::-1]
        for index, strip in enumerate(order):
            centre = x + (strip.left + strip.right) // 2
            # a narrow finger's strip is lengthened down to the metal1 minimum area
            self.box("Metal1", centre - 120, y - max(0, 400 - height), centre + 120, y + height)
            self.vias("Via1", centre - 120, y, centre + 120, y + height, inset_x=25, inset_y=50)
            if index % 2 == 0:
                self.box("Metal2", centre - 120, y - 900, centre + 120, y + height)
            else:
                self.box("Metal2", centre - 120, y, centre + 120, y + height + 1400)
        left = x + (strips[0].left + strips[0].right) // 2 - 120
        right = x + (strips[-1].left + strips[-1].right) // 2 + 120
        drains = sorted((strip for index, strip in enumerate(order) if index % 2), key=lambda box: box.left)
        drain_left = x + (drains[0].left + drains[0].right) // 2 - 120
        drain_right = x + (drains[-1].left + drains[-1].right) // 2 + 120
        pins = {
            "s": (left, y - 900, right, y - 400),
            "d": (drain_left, y + height + 900, drain_right, y + height + 1400),
        }
        self.box("Metal2", *pins["s"])
        self.box("Metal2", *pins["d"])

        # gate bar
        gate_left, gate_right = x + gates[0].left, x + gates[-1].right
        self.box("GatPoly", gate_left, y + height + 180, gate_right, y + height + 680)
        self.vias("Cont", gate_left, y + height + 180, gate_right, y + height + 680, inset_x=70, inset_y=170)
        pin_left = left - 1200 if gate == "left" else right + 600
        self.box("Metal1", min(pin_left, gate_left), y + height + 300, max(pin_left + 600, gate_right), y + height + 560)
        self.box("Metal2", pin_left, y + height + 300, pin_left + 600, y + height + 560)
        self.vias("Via1", pin_left, y + height + 300, pin_left + 600, y + height + 560, inset_x=50, inset_y=25)
        pins["g"] = (pin_left, y + height + 300, pin_left + 600, y + height + 560)
        pins["cell"] = cell.bbox().moved(x, y)
        return pins

    def ntap(self, x1, y1, x2, y2):
        """An n+ well tie drawn from layers; the ntap1 PCell's buried layer fails NBL.a inside a larger well."""
        self.box("Activ", x1, y1, x2, y2)
        self.vias("Cont", x1, y1, x2, y2, inset_x=80, inset_y=80)
        self.box("Metal1", x1, y1, x2, y2)

    def write(self, path):
        self.layout.write(path)


def um(value):
    return round(float(value.rstrip("u")) * 1000)


def mos(kind, w, l, ng, drain, gate, source, side="left"):
    """a transistor of a row: PCell name, sizes and its drain, gate and source nets"""
    return {"type": kind, "w": w, "l": l, "ng": ng, "d": drain, "g": gate, "s": source, "side": side}


def pmos(*args):
    return mos("pmosHV", *args)


def nmos(*args):
    return mos("nmosHV", *args)


def row_risers(drawing, row, pins):
    """Metal2 risers from each device pin of a row to its metal3 track, a via where the track is not
    the bulk's; returns the reach (low, high) of every track that a riser lands on."""
    ends = {}
    for net, side, (x1, y1, x2, y2) in pins:
        key = (side, net if (side, net) in row["tracks"] else row["bulk"])
        t1, t2 = row["tracks"][key]
        centre = (x1 + x2) // 2
        if side == "up":
            drawing.box("Metal2", centre - 200, y1, centre + 200, t2)
        else:
            drawing.box("Metal2", centre - 200, t1, centre + 200, y2)
        if key[1] != row["bulk"]:
            drawing.vias("Via2", centre - 200, t1, centre + 200, t2)
        low, high = ends.get(key, (centre - 300, centre + 300))
        ends[key] = (min(low, centre - 300), max(high, centre + 300))
    return ends


def row_ties(drawing, row, left, right, ends, tap="1u", well=600):
    """Substrate or well ties under both bulk tracks of a row, stacked to metal3, and the row's n-well."""
    for side in ("down", "up"):
        t1, t2 = row["tracks"][(side, row["bulk"])]
        if row["bulk"] == "VSS":
            drawing.pcell("ptap1", {"w": f"{(right - left) / 1000:.2f}u", "l": tap}, left, t1)
        else:
            drawing.ntap(left, t1, right, t2)
        drawing.stack("Metal1", "Metal3", left, t1, right, t2)
        low, high = ends.get((side, row["bulk"]), (left, right))
        ends[(side, row["bulk"])] = (min(low, left), max(high, right))
    if row["bulk"] != "VSS":
        drawing.box("NWell", left - well, row["base"] - well, right + well, row["top"] + well)


def stack_row(bulk, items, below, above, y, extent, tap, spacing):
    """A device row from y up: the bulk's tie track, the tracks of the nets below, the devices (extent
    gives an item's reach below and above its line), the tracks of the nets above and a tie track."""
    track, track_space, clear = spacing
    row = {"bulk": bulk, "items": items, "base": y, "tracks": {}}
    if bulk:
        row["tracks"][("down", bulk)] = (y, y + tap)
        y += tap + clear
    for net in reversed(below):
        row["tracks"][("down", net)] = (y, y + track)
        y += track + track_space
    y += clear - track_space
    y += max(extent(item)[0] for item in items)
    row["y"] = y
    y += max(extent(item)[1] for item in items) + clear
    for net in above:
        row["tracks"][("up", net)] = (y, y + track)
        y += track + track_space
    if bulk:
        y += clear - track_space
        row["tracks"][("up", bulk)] = (y, y + tap)
        y += tap
    row["top"] = y
    return row
