"""Wires, via stacks and pins."""

import klayout.db as kdb

from aracs.layout import tech

METALS = ["li", "met1", "met2", "met3", "met4"]

# cut between a metal and the one above: name, size, spacing, enclosures
# (bottom all round, bottom on one pair of sides, top all round, top on one pair)
CUTS = {
    "li": ("mcon", "ct.1", "ct.2", "ct.4", "ct.4", "m1.4", "m1.5"),
    "met1": ("via", "via.1a", "via.2", "via.4a", "via.5a", "m2.4", "m2.5"),
    "met2": ("via2", "via2.1a", "via2.2", "via2.4", "via2.5", "m3.4", "m3.4"),
    "met3": ("via3", "via3.1", "via3.2", "via3.4", "via3.5", "m4.3", "m4.3"),
}

# width, spacing and area of each metal
METAL_RULES = {
    "li": ("li.1", "li.3", "li.6"),
    "met1": ("m1.1", "m1.2", "m1.6"),
    "met2": ("m2.1", "m2.2", "m2.6"),
    "met3": ("m3.1", "m3.2", "m3.6"),
    "met4": ("m4.1", "m4.2", "m4.4a"),
}


# spacing next to metal wider than 3 um
WIDE_SPACING = {"met1": "m1.3ab", "met2": "m2.3ab", "met3": "m3.3cd", "met4": "m4.5ab"}


def dbu(value):
    """Return a length in um as a DBU integer on the 5 nm grid."""
    return int(round(tech.snap(value) / tech.DBU))


def rule(name):
    return dbu(tech.RULES[name])


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def width(metal):
    return rule(METAL_RULES[metal][0])


def spacing(metal):
    return rule(METAL_RULES[metal][1])


def min_area(metal):
    """Smallest area of a metal in DBU squared."""
    return int(tech.RULES[METAL_RULES[metal][2]] / tech.DBU / tech.DBU) + 1


def metals_between(bottom, top):
    first, last = METALS.index(bottom), METALS.index(top)
    if first > last:
        first, last = last, first
    return METALS[first:last + 1]


def rect(cell, name, box):
    """Draw one box on a layer and return it."""
    box = kdb.Box(box)
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"empty box on {name}: {box}")
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def grow_to_area(box, metal, horizontal=True):
    """Stretch a pad along one axis until it meets the metal's area rule."""
    need = min_area(metal)
    if box.width() * box.height() >= need:
        return box
    if horizontal:
        extra = -(-need // box.height()) - box.width()
        extra = (extra + 9) // 10 * 10
        return box.enlarged(extra // 2, 0)
    extra = -(-need // box.width()) - box.height()
    extra = (extra + 9) // 10 * 10
    return box.enlarged(0, extra // 2)


def segment(cell, metal, start, end, wire_width):
    """Draw a straight horizontal or vertical wire between two points."""
    (x1, y1), (x2, y2) = start, end
    half = wire_width // 2
    if x1 != x2 and y1 != y2:
        raise ValueError(f"wire on {metal} is not straight: {start} {end}")
    if wire_width < width(metal):
        raise ValueError(f"wire on {metal} narrower than {width(metal)}: {wire_width}")
    box = kdb.Box(min(x1, x2) - half, min(y1, y2) - half,
                  max(x1, x2) - half + wire_width, max(y1, y2) - half + wire_width)
    return rect(cell, metal, box)


def path(cell, metal, points, wire_width):
    """Draw an orthogonal wire through a list of points with square corners."""
    if len(points) < 2:
        raise ValueError("a path needs two points")
    return [segment(cell, metal, a, b, wire_width) for a, b in zip(points, points[1:])]


def cut_count(span, size, space, enclosure):
    """Number of cuts that fit in a span with the enclosure on both sides."""
    room = span - 2 * enclosure
    if room < size:
        return 0
    return (room - size) // (size + space) + 1


def enclosures(bottom, along_x):
    """Margins (x, y) around a cut array above a metal.

    The larger enclosure of the one-pair rules goes on the pair of sides
    that the array runs along, the all-round one on the other pair.
    """
    _, _, _, enc_b, enc_b1, enc_t, enc_t1 = CUTS[bottom]
    plain = max(rule(enc_b), rule(enc_t))
    wide = max(rule(enc_b1), rule(enc_t1), plain)
    return (wide, plain) if along_x else (plain, wide)


def cut_box(box, bottom):
    """Grow a box until one cut above the metal fits in it."""
    _, size, _, _, _, _, _ = CUTS[bottom]
    size = rule(size)
    margin_x, margin_y = enclosures(bottom, box.width() >= box.height())
    need_x, need_y = size + 2 * margin_x, size + 2 * margin_y
    grow_x = max(0, need_x - box.width())
    grow_y = max(0, need_y - box.height())
    grow_x = (grow_x + 9) // 10 * 5
    grow_y = (grow_y + 9) // 10 * 5
    return box.enlarged(grow_x, grow_y)


def cut_array(cell, box, bottom, limit=None):
    """Fill a box with cuts from a metal to the one above, centred.

    The box is the overlap of the two metals. Returns the number of cuts.
    """
    cut, size, space, _, _, _, _ = CUTS[bottom]
    size, space = rule(size), rule(space)
    margin_x, margin_y = enclosures(bottom, box.width() >= box.height())
    columns = cut_count(box.width(), size, space, margin_x)
    rows = cut_count(box.height(), size, space, margin_y)
    if limit:
        columns, rows = min(columns, limit[0]), min(rows, limit[1])
    if columns < 1 or rows < 1:
        raise ValueError(f"no {cut} fits in {box}")
    pitch = size + space
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    x0 = box.left + (box.width() - span_x) // 2 // 5 * 5
    y0 = box.bottom + (box.height() - span_y) // 2 // 5 * 5
    target = cell.shapes(layer(cell.layout(), cut))
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            target.insert(kdb.Box(x, y, x + size, y + size))
    return columns * rows


def via(cell, box, bottom, top, limit=None, vertical=None):
    """Draw a stack of cut arrays from one metal to another over a box.

    Each level fills the box (grown where one cut would not fit) with as
    many cuts as fit, and each metal gets the boxes of the levels that it
    touches, stretched to its area rule (along vertical, when given, or
    else along its longer side). Returns the top metal's pad.
    """
    box = kdb.Box(box)
    stack = metals_between(bottom, top)
    if len(stack) < 2:
        raise ValueError(f"no via from {bottom} to {top}")
    pads = {metal: kdb.Box(box) for metal in stack}
    for lower, upper in zip(stack, stack[1:]):
        level = cut_box(box, lower)
        cut_array(cell, level, lower, limit)
        pads[lower] += level
        pads[upper] += level
    drawn = None
    for metal in stack:
        pad = pads[metal]
        along_x = pad.width() >= pad.height() if vertical is None else not vertical
        drawn = rect(cell, metal, grow_to_area(pad, metal, along_x))
    return drawn


def via_at(cell, x, y, bottom, top, columns=1, rows=1):
    """Draw a via stack of columns x rows cuts centred on a point."""
    stack = metals_between(bottom, top)
    half_x = half_y = 0
    for metal in stack[:-1]:
        _, size, space, _, _, _, _ = CUTS[metal]
        size, space = rule(size), rule(space)
        margin_x, margin_y = enclosures(metal, columns >= rows)
        half_x = max(half_x, (columns * size + (columns - 1) * space + 1) // 2 + margin_x)
        half_y = max(half_y, (rows * size + (rows - 1) * space + 1) // 2 + margin_y)
    half_x = (half_x + 4) // 5 * 5
    half_y = (half_y + 4) // 5 * 5
    box = kdb.Box(x - half_x, y - half_y, x + half_x, y + half_y)
    return via(cell, box, bottom, top, limit=(columns, rows))


def label(cell, metal, net, box):
    """Mark a port: the metal, its pin shape and a text at the centre."""
    box = kdb.Box(box)
    layout = cell.layout()
    rect(cell, metal, box)
    cell.shapes(layer(layout, f"{metal}_pin")).insert(box)
    centre = box.center()
    cell.shapes(layer(layout, f"{metal}_label")).insert(kdb.Text(net, kdb.Trans(centre.x, centre.y)))
    return box


def bounding(boxes):
    """Smallest box around a list of boxes."""
    result = kdb.Box()
    for box in boxes:
        result += box
    return result


class Router:
    """Vertical met3 and horizontal met4 wiring with a record of what is taken.

    Every shape is kept per metal with its net, and a new shape of another
    net closer than the metal's spacing is refused. Boxes of net None are
    keep-outs that no new shape may approach.
    """

    def __init__(self, cell):
        self.cell = cell
        self.taken = {metal: [] for metal in METALS}

    def clash(self, metal, box, net):
        """The first recorded shape of another net too close to a box, or None."""
        for other, other_net in self.taken[metal]:
            if other_net is not None and other_net == net:
                continue
            space = spacing(metal)
            if WIDE_SPACING.get(metal) and max(min(box.width(), box.height()),
                                               min(other.width(), other.height())) >= dbu(3.0):
                space = max(space, rule(WIDE_SPACING[metal]))
            if box.enlarged(space - 1, space - 1).overlaps(other):
                return other, other_net
        return None

    def keep(self, metal, box, net=None):
        """Record a shape drawn elsewhere."""
        self.taken[metal].append((kdb.Box(box), net))

    def draw(self, metal, box, net):
        """Draw a shape after checking it against the record."""
        box = kdb.Box(box)
        hit = self.clash(metal, box, net)
        if hit:
            raise ValueError(f"{net} on {metal} at {box} runs into {hit[1]} at {hit[0]}")
        rect(self.cell, metal, box)
        self.keep(metal, box, net)
        return box

    def free(self, metal, box, net):
        return self.clash(metal, kdb.Box(box), net) is None

    def stack(self, box, bottom, top, net, vertical=None):
        """Draw a via stack over a box after checking every pad it needs."""
        scratch = self.cell.layout().create_cell("route_scratch")
        via(scratch, box, bottom, top, vertical=vertical)
        pads = {}
        for metal in metals_between(bottom, top):
            region = kdb.Region(scratch.shapes(layer(self.cell.layout(), metal)))
            pads[metal] = region.bbox()
        scratch.delete()
        for metal, pad in pads.items():
            hit = self.clash(metal, pad, net)
            if hit:
                raise ValueError(f"via of {net} on {metal} at {pad} runs into {hit[1]} at {hit[0]}")
        via(self.cell, box, bottom, top, vertical=vertical)
        for metal, pad in pads.items():
            self.keep(metal, pad, net)
        return pads[top]

    def stack_fits(self, box, bottom, top, net, vertical=None):
        scratch = self.cell.layout().create_cell("route_scratch")
        via(scratch, box, bottom, top, vertical=vertical)
        fits = True
        for metal in metals_between(bottom, top):
            pad = kdb.Region(scratch.shapes(layer(self.cell.layout(), metal))).bbox()
            if self.clash(metal, pad, net):
                fits = False
        scratch.delete()
        return fits
