"""GDS cell picture."""

import struct
import sys
import zlib
from pathlib import Path

import pya

# Read the layer table from the project, which KLayout's own Python does not have on its path
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from aracs.layout.tech import LAYERS  # noqa: E402


def diagonal(pitch, rising):
    rows = []
    for row in range(pitch):
        column = (pitch - 1 - row) if rising else row
        rows.append("".join("*" if index == column else "." for index in range(pitch)))
    return rows


def crossed(pitch):
    return ["".join("*" if "*" in (first, second) else "." for first, second in zip(one, other))
            for one, other in zip(diagonal(pitch, True), diagonal(pitch, False))]


def dotted(pitch):
    rows = ["." * pitch for _ in range(pitch)]
    rows[0] = "*" + "." * (pitch - 1)
    rows[pitch // 2] = "." * (pitch // 2) + "*" + "." * (pitch - pitch // 2 - 1)
    return rows


# sparse stipples, lighter and smaller in a PNG than KLayout's built-in ones
STIPPLES = {
    "solid": None,
    "hollow": None,
    "dots": dotted(8),
    "rise8": diagonal(8, True),
    "fall8": diagonal(8, False),
    "cross8": crossed(8),
    "rise16": diagonal(16, True),
    "fall16": diagonal(16, False),
    "cross16": crossed(16),
}

# layer, colour, stipple, frame width in pixels; later entries are painted
# over earlier ones
STYLE = [
    ("nwell", 0x7f7f7f, "dots", 1),
    ("diff", 0x00a651, "rise8", 1),
    ("tap", 0x00735a, "cross8", 1),
    ("poly", 0xe01010, "fall8", 1),
    ("licon", 0x202020, "hollow", 1),
    ("li", 0x9b59d0, "rise16", 1),
    ("mcon", 0x4b1080, "hollow", 1),
    ("met1", 0x1f5fff, "fall16", 1),
    ("via", 0x0a2a80, "solid", 1),
    ("met2", 0xe8459c, "rise16", 1),
    ("via2", 0x7a1848, "solid", 1),
    ("met3", 0xe09000, "cross16", 1),
    ("poly_res", 0xb00000, "hollow", 2),
    ("urpm", 0xd06000, "hollow", 2),
    ("li_label", 0x000000, "hollow", 1),
    ("met1_label", 0x000000, "hollow", 1),
    ("met2_label", 0x000000, "hollow", 1),
    ("met3_label", 0x000000, "hollow", 1),
]

DEFAULT_WIDTH = 800
WIDTH_RANGE = (16, 8000)

# height of the picture against its width, kept in this band so that a tall
# cell does not make a huge file
ASPECT_RANGE = (0.25, 2.0)
MARGIN = 0.04

GDS_HEADER = b"\x00\x06\x00\x02"


def fail(message):
    sys.stderr.write(f"picture: {message}\n")
    sys.exit(1)


def argument(name):
    # -rd NAME=VALUE arrives as a global of the script
    value = globals().get(name)
    return None if value is None or str(value) == "" else str(value)


def picture_width(text):
    if text is None:
        return DEFAULT_WIDTH
    try:
        width = int(text)
    except ValueError:
        fail(f"width '{text}' is not a whole number of pixels")
    low, high = WIDTH_RANGE
    if not low <= width <= high:
        fail(f"width {width} px is outside {low} to {high} px")
    return width


def read_layout(path):
    if not path.is_file():
        fail(f"no GDS file at {path}")
    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        fail(f"{path} is not a GDS file (it does not start with a GDS HEADER record)")
    layout = pya.Layout()
    options = pya.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    return layout


def top_cell(layout, path, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            fail(f"{path} has no cell {name}")
        return cell
    tops = layout.top_cells()
    if not tops:
        fail(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        fail(f"{path} has {len(tops)} top cells ({names}); give one with -rd cell=NAME")
    return tops[0]


def drawn_box(layout, cell):
    box = pya.Box()
    for name, _, _, _ in STYLE:
        if name.endswith("_label"):
            continue
        index = layout.find_layer(*LAYERS[name])
        if index is not None:
            box += cell.bbox_per_layer(index)
    return box


def chunk(tag, data):
    return struct.pack(">I", len(data)) + tag + data + struct.pack(">I", zlib.crc32(tag + data))


def palette_png(pixels):
    """PNG bytes with a colour palette, or None past 256 colours."""
    width, height = pixels.width(), pixels.height()
    colours = {}
    rows = bytearray()
    for y in range(height):
        rows.append(0)
        for x in range(width):
            colour = pixels.pixel(x, y) & 0xFFFFFF
            index = colours.get(colour)
            if index is None:
                if len(colours) == 256:
                    return None
                index = colours[colour] = len(colours)
            rows.append(index)
    palette = b"".join(struct.pack(">I", colour)[1:] for colour in colours)
    header = struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0)
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"PLTE", palette)
            + chunk(b"IDAT", zlib.compress(bytes(rows), 9)) + chunk(b"IEND", b""))


def main():
    gds_text, png_text = argument("gds"), argument("png")
    if gds_text is None:
        fail("no GDS given; run klayout -zz -r picture.py -rd gds=CELL.gds -rd png=CELL.png")
    if png_text is None:
        fail("no PNG given; run klayout -zz -r picture.py -rd gds=CELL.gds -rd png=CELL.png")
    gds, png = Path(gds_text), Path(png_text)
    width = picture_width(argument("width"))

    # read the cell
    layout = read_layout(gds)
    cell = top_cell(layout, gds, argument("cell"))
    box = drawn_box(layout, cell)
    if box.empty():
        fail(f"cell {cell.name} of {gds} has no shapes on the drawn layers")
    size_x, size_y = box.width() * layout.dbu, box.height() * layout.dbu
    print(f"picture: read {gds}, cell {cell.name}, {size_x:.2f} x {size_y:.2f} um")

    # set up a view of the whole hierarchy
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("apply-text-trans", "false")
    view.set_config("default-font-size", "3")
    index = view.show_layout(layout, False)
    view.select_cell(cell.cell_index(), index)
    view.max_hier()

    # replace the default layer list with the styled one
    patterns = {"solid": 0, "hollow": 1}
    for name, rows in STIPPLES.items():
        if rows is not None:
            patterns[name] = view.add_stipple(name, "\n".join(rows))
    view.clear_layers()
    for name, colour, stipple, frame in STYLE:
        number, datatype = LAYERS[name]
        node = pya.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = patterns[stipple]
        node.width = frame
        view.insert_layer(view.end_layers(), node)

    # fit the cell with a small margin
    low, high = ASPECT_RANGE
    aspect = box.height() / box.width() if box.width() else high
    height = max(1, round(width * min(max(aspect, low), high)))
    margin = MARGIN * max(size_x, size_y)
    view.zoom_box(box.to_dtype(layout.dbu).enlarged(margin, margin))

    # render without oversampling, so the picture keeps its few layer colours
    pixels = view.get_pixels_with_options(width, height, 0, 1, 0, pya.DBox())

    # write a palette PNG, because KLayout's own is 24-bit and about three
    # times larger for a picture of a dozen colours
    data = palette_png(pixels) or pixels.to_png_data()
    png.parent.mkdir(parents=True, exist_ok=True)
    png.write_bytes(data)
    print(f"picture: wrote {png}, {width} x {height} px, {png.stat().st_size / 1024:.0f} kB")


main()
