"""GDS cell picture."""

import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest
from PIL import Image, ImageChops

from aracs.layout import tech

SCRIPT = Path(__file__).resolve().parent.parent / "aracs" / "layout" / "picture.py"


@pytest.fixture(scope="module")
def klayout():
    path = shutil.which("klayout")
    if path is None:
        pytest.fail("klayout is not on PATH, so the picture script cannot run")
    return path


def run(klayout, **variables):
    command = [klayout, "-zz", "-r", str(SCRIPT)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


def box(cell, name, left, bottom, right, top):
    layer = cell.layout().layer(*tech.LAYERS[name])
    cell.shapes(layer).insert(kdb.Box(left, bottom, right, top))


def write(layout, path):
    layout.write(str(path))
    return path


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def small_cell(layout, name="small", width=4000, height=3000):
    cell = layout.create_cell(name)
    box(cell, "nwell", 0, 0, width, height)
    box(cell, "diff", 500, 500, width - 500, height - 500)
    box(cell, "poly", width // 2 - 150, 200, width // 2 + 150, height - 200)
    box(cell, "licon", 700, 1000, 870, 1170)
    box(cell, "li", 620, 920, 950, 2000)
    box(cell, "met1", 600, 900, 970, 2100)
    cell.shapes(layout.layer(*tech.LAYERS["met1_label"])).insert(kdb.Text("s", kdb.Trans(785, 1500)))
    return cell


@pytest.fixture
def gds(tmp_path):
    layout = new_layout()
    small_cell(layout)
    return write(layout, tmp_path / "small.gds")


def picture(path):
    with Image.open(path) as image:
        image.load()
        return image.size, image.convert("RGB")


def test_picture_has_the_asked_width_and_shows_the_cell(klayout, gds, tmp_path):
    png = tmp_path / "small.png"
    result = run(klayout, gds=gds, png=png, width=400)
    assert result.returncode == 0, result.stderr
    assert f"read {gds}" in result.stdout and f"wrote {png}" in result.stdout

    print("checking the picture")
    (width, height), image = picture(png)
    assert width == 400
    assert height == round(400 * 3.0 / 4.0)
    colours = image.getcolors(width * height)
    count, background = max(colours)
    assert len(colours) >= 5
    assert count < 0.95 * width * height

    print("checking that the cell fills the picture")
    left, top, right, bottom = ImageChops.difference(image, Image.new("RGB", image.size, background)).getbbox()
    assert right - left > 0.85 * width and bottom - top > 0.85 * height


def test_default_width_is_800_px(klayout, gds, tmp_path):
    png = tmp_path / "small.png"
    assert run(klayout, gds=gds, png=png).returncode == 0
    (width, _), _ = picture(png)
    assert width == 800


def test_tall_cell_is_capped_at_twice_the_width(klayout, tmp_path):
    layout = new_layout()
    small_cell(layout, "tall", 1000, 10000)
    gds = write(layout, tmp_path / "tall.gds")
    png = tmp_path / "tall.png"
    assert run(klayout, gds=gds, png=png, width=100).returncode == 0
    (width, height), _ = picture(png)
    assert (width, height) == (100, 200)


@pytest.fixture
def two_tops(tmp_path):
    layout = new_layout()
    small_cell(layout, "one")
    small_cell(layout, "two")
    return write(layout, tmp_path / "two.gds")


def test_named_cell_of_several_top_cells(klayout, two_tops, tmp_path):
    png = tmp_path / "two.png"
    assert run(klayout, gds=two_tops, png=png, width=100, cell="two").returncode == 0
    assert png.is_file()


def test_smallest_width_is_drawn(klayout, gds, tmp_path):
    png = tmp_path / "small.png"
    assert run(klayout, gds=gds, png=png, width=16).returncode == 0
    (width, _), _ = picture(png)
    assert width == 16


def fails(result, png, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert not png.exists()


@pytest.mark.parametrize("width, message", [
    (15, "outside 16 to 8000 px"),
    (8001, "outside 16 to 8000 px"),
    ("wide", "not a whole number"),
])
def test_width_past_its_limits_fails(klayout, gds, tmp_path, width, message):
    png = tmp_path / "small.png"
    fails(run(klayout, gds=gds, png=png, width=width), png, message)


def test_missing_gds_fails(klayout, tmp_path):
    png = tmp_path / "none.png"
    fails(run(klayout, gds=tmp_path / "none.gds", png=png), png, "no GDS file at")


def test_text_file_fails(klayout, tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("this is not a layout\n" * 20)
    png = tmp_path / "text.png"
    fails(run(klayout, gds=path, png=png), png, "is not a GDS file")


def test_truncated_gds_fails(klayout, gds, tmp_path):
    data = gds.read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(data[:len(data) // 2])
    png = tmp_path / "cut.png"
    fails(run(klayout, gds=path, png=png), png, "cannot read")


def test_gds_without_top_cell_fails(klayout, tmp_path):
    gds = write(new_layout(), tmp_path / "empty.gds")
    png = tmp_path / "empty.png"
    fails(run(klayout, gds=gds, png=png), png, "has no top cell")


def test_several_top_cells_without_a_name_fail(klayout, two_tops, tmp_path):
    png = tmp_path / "two.png"
    fails(run(klayout, gds=two_tops, png=png), png, "has 2 top cells")


def test_unknown_cell_fails(klayout, gds, tmp_path):
    png = tmp_path / "small.png"
    fails(run(klayout, gds=gds, png=png, cell="other"), png, "has no cell other")


def test_cell_without_drawn_layers_fails(klayout, tmp_path):
    layout = new_layout()
    cell = layout.create_cell("odd")
    cell.shapes(layout.layer(1, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    gds = write(layout, tmp_path / "odd.gds")
    png = tmp_path / "odd.png"
    fails(run(klayout, gds=gds, png=png), png, "no shapes on the drawn layers")


def test_missing_png_argument_fails(klayout, gds, tmp_path):
    result = run(klayout, gds=gds)
    assert result.returncode != 0
    assert "no PNG given" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_missing_gds_argument_fails(klayout, tmp_path):
    png = tmp_path / "small.png"
    fails(run(klayout, png=png), png, "no GDS given")
