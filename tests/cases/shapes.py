"""Small SG13G2 layouts with known tie reach and wide-line spacing."""

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "ind": (27, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "m1": (8, 0),
    "m2": (10, 0),
    "m3": (30, 0),
    "m4": (50, 0),
    "m5": (67, 0),
    "tm2": (134, 0),
}

# narrow neighbour of a wide line, at the layer's minimum width
NARROW = {"m1": 0.16, "m2": 0.2, "m3": 0.2, "m4": 0.2, "m5": 0.2, "tm2": 2.0}


class Drawing:
    def __init__(self, top="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def nplus(self, left, bottom, right, top):
        self.box("activ", left, bottom, right, top)

    def tie(self, left, bottom, right, top):
        self.box("activ", left, bottom, right, top)
        self.box("psd", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)

    def nwell(self, left, bottom, right, top):
        self.box("nwell", left, bottom, right, top)

    def write(self, path):
        self.layout.write(str(path))
        return path


# latch-up tie reach

def tie_strip(drawing):
    drawing.tie(-1, -10, 0, 10)


def nplus_beside_tie(distance):
    """A 1 um N+ square whose far side is `distance` from a tie strip."""
    drawing = Drawing()
    tie_strip(drawing)
    drawing.nplus(distance - 1, 0, distance, 1)
    return drawing


def nplus_diagonal(offset):
    """A 1 um N+ square whose far corner is `offset` along x and y from a tie corner."""
    drawing = Drawing()
    drawing.tie(-1, -1, 0, 0)
    drawing.nplus(offset - 1, offset - 1, offset, offset)
    return drawing


def nplus_either_side(left, right):
    drawing = Drawing()
    tie_strip(drawing)
    drawing.nplus(-1 - left, 0, -left, 1)
    drawing.nplus(right - 1, 0, right, 1)
    return drawing


def nplus_strip(near, far):
    """One N+ strip from `near` to `far` beside a tie strip."""
    drawing = Drawing()
    tie_strip(drawing)
    drawing.nplus(near, 0, far, 1)
    return drawing


def ntap_far_from_tie(distance):
    """N+ inside an n-well, so a well tap and not a latch-up site."""
    drawing = nplus_beside_tie(distance)
    drawing.nwell(distance - 2, -1, distance + 1, 2)
    return drawing


def tie_in_nwell(near, far):
    """P+ inside an n-well near the N+ area, and a real tie `far` away."""
    drawing = Drawing()
    drawing.tie(far - 1, -10, far, 10)
    drawing.tie(-near - 1, 0, -near, 1)
    drawing.nwell(-near - 2, -1, -near + 1, 2)
    drawing.nplus(-1, 0, 0, 1)
    return drawing


def nplus_in_tie_ring(size):
    """A 1 um wide tie ring of outer side `size` with a 1 um N+ square at its centre."""
    drawing = Drawing()
    drawing.tie(0, 0, size, 1)
    drawing.tie(0, size - 1, size, size)
    drawing.tie(0, 1, 1, size - 1)
    drawing.tie(size - 1, 1, size, size - 1)
    middle = size / 2
    drawing.nplus(middle - 0.5, middle - 0.5, middle + 0.5, middle + 0.5)
    return drawing


def nplus_without_tie():
    drawing = Drawing()
    drawing.nplus(0, 0, 1, 1)
    return drawing


# wide-line spacing

def wide_line(drawing, layer, width, length, right=0.0):
    """A wide line with its right side at x = `right`, from y = 0 to `length`."""
    drawing.box(layer, right - width, 0, right, length)


def wide_pair(layer, width, space, run):
    """A wide line and a narrow one beside it that runs `run` along its middle."""
    drawing = Drawing()
    margin = max(5.0, run / 2)
    wide_line(drawing, layer, width, run + 2 * margin)
    drawing.box(layer, space, margin, space + NARROW[layer], margin + run)
    return drawing


def wide_between(layer, width, left_space, right_space, run):
    """A wide line with a narrow neighbour on each side."""
    drawing = Drawing()
    wide_line(drawing, layer, width, run + 10)
    drawing.box(layer, -width - left_space - NARROW[layer], 5, -width - left_space, 5 + run)
    drawing.box(layer, right_space, 5, right_space + NARROW[layer], 5 + run)
    return drawing


def staggered_pair(layer, width, space, overlap):
    """A narrow line 3 um long whose end overlaps a 10 um wide line by `overlap`."""
    drawing = Drawing()
    wide_line(drawing, layer, width, 10.0)
    drawing.box(layer, space, 10.0 - overlap, space + NARROW[layer], 13.0 - overlap)
    return drawing


def hairpin(layer, width, space, run):
    """A wide line that turns back on itself as a narrow line, all one polygon."""
    drawing = Drawing()
    narrow = NARROW[layer]
    wide_line(drawing, layer, width, run + 2)
    drawing.box(layer, 0, run + 2 - narrow, space + narrow, run + 2)
    drawing.box(layer, space, 1, space + narrow, run + 2)
    return drawing


def inductor_pair(space):
    """Wide TopMetal2 beside a line, all under the inductor marker."""
    drawing = wide_pair("tm2", 10.0, space, 60.0)
    drawing.box("ind", -20, -10, 20, 100)
    return drawing
