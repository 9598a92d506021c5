import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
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

    def write(self, path):
        self.layout.write(path)
