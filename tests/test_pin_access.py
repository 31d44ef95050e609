import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules as rules_file  # noqa: E402
CELLS = sorted(path.parent.name for path in (ROOT / "cells").glob("*/*.tcl"))

# KLayout resolves a VIA statement inside a macro only through the tech LEF,
# and without it drops the via without an error, so we always read the kit's.
TECH_LEF = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
            / "techlef" / "sky130_fd_sc_hd__nom.tlef")

# READER LAYERS
PIN_SUFFIX = ".PIN"
OBS_SUFFIX = ".OBS"
OUTLINE = "OUTLINE"
PIN_PROPERTY = "pin"

# VIAS AND SPACINGS
# Half sizes of L1M1_PR's met1 pad and of M1M2_PR's met2 pad, in both
# orientations.
MET1_PAD_HALVES = ((0.145, 0.115), (0.115, 0.145))
MET2_PAD_HALVES = ((0.13, 0.16), (0.16, 0.13))
MET1_SPACE = 0.14
MET2_SPACE = 0.14
MET2_WIDTH = 0.14

SIGNAL_ROLES = {"input", "output"}
SUPPLY_ROLES = {"power", "ground", "nwell", "pwell"}


@dataclass
class Abstract:
    dbu: float
    outline: db.Box
    pins: dict
    obstructions: dict

    def units(self, value):
        return round(value / self.dbu)


def rules(path=rules_file.RULES):
    site, offset, tracks = rules_file.read(("site_width", "pin_x_offset", "pin_tracks"), path)
    return site, offset, tracks if isinstance(tracks, list) else [tracks]


# LEF THROUGH KLAYOUT
def reader_options():
    config = db.LEFDEFReaderConfiguration()
    config.lef_files = [str(TECH_LEF)]
    config.produce_lef_pins = True
    config.lef_pins_suffix = PIN_SUFFIX
    config.pin_property_name = PIN_PROPERTY
    config.produce_obstructions = True
    config.obstructions_suffix = OBS_SUFFIX
    config.produce_lef_labels = False
    config.produce_cell_outlines = True
    config.cell_outline_layer = OUTLINE
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    return options


def boxes(shape, where):
    polygon = shape.polygon
    if polygon is None:
        raise ValueError(f"{where}: a shape that is not a rectangle, path or polygon: {shape}")
    if polygon.is_box():
        return [polygon.bbox()]
    parts = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
    if not all(part.is_box() for part in parts):
        raise ValueError(f"{where}: a shape that is not Manhattan: {polygon}")
    return [part.bbox() for part in parts]


def read_lef(path, macro):
    path = Path(path)
    if not TECH_LEF.is_file():
        raise ValueError(f"no tech LEF at {TECH_LEF}")
    if not path.is_file():
        raise ValueError(f"{path}: no such LEF")
    layout = db.Layout()
    try:
        layout.read(str(path), reader_options())
    except RuntimeError as error:
        raise ValueError(f"{path}: KLayout cannot read it: {error}") from error

    cell = layout.cell(macro)
    if cell is None:
        raise ValueError(f"{path}: no MACRO {macro}")

    # The reader places a VIA statement as an instance whose shapes carry no
    # pin name, so we cannot tell which net they belong to.
    if cell.child_cells():
        raise ValueError(f"{path}: {macro} holds VIA statements, whose net the reader does not keep")

    outlines = []
    pins = {}
    obstructions = {}
    for index in layout.layer_indexes():
        name = layout.get_info(index).name
        shapes = cell.shapes(index)
        if shapes.is_empty():
            continue
        where = f"{path}: {name}"
        if name == OUTLINE:
            outlines += [shape.bbox() for shape in shapes.each()]
        elif name.endswith(PIN_SUFFIX):
            layer = name[:-len(PIN_SUFFIX)]
            for shape in shapes.each():
                pin = shape.property(PIN_PROPERTY)
                if pin is None:
                    raise ValueError(f"{where}: a pin shape without a pin name")
                pins.setdefault(pin, {}).setdefault(layer, []).extend(boxes(shape, where))
        elif name.endswith(OBS_SUFFIX):
            layer = name[:-len(OBS_SUFFIX)]
            for shape in shapes.each():
                obstructions.setdefault(layer, []).extend(boxes(shape, where))
        else:
            raise ValueError(f"{where}: shapes on a layer the test does not expect")

    # A macro without SIZE gets no outline shape from the reader.
    if len(outlines) != 1 or outlines[0].width() <= 0 or outlines[0].height() <= 0:
        raise ValueError(f"{path}: {macro} has no SIZE")
    return Abstract(layout.dbu, outlines[0], pins, obstructions)


# PIN ROLES
# KLayout's LEF reader skips USE and DIRECTION, so the role of each pin comes
# from the cell's pin table and must name the same pins as the LEF.
def pin_roles(cell):
    path = ROOT / "cells" / cell / f"{cell}.toml"
    roles = tomllib.loads(path.read_text()).get("pins")
    if not roles:
        raise ValueError(f"{path}: no pins table")
    return roles


def signal_pins(abstract, roles, where):
    unknown = sorted(set(roles.values()) - SIGNAL_ROLES - SUPPLY_ROLES)
    if unknown:
        raise ValueError(f"{where}: pin roles {unknown} are neither signal nor supply")
    unlisted = sorted(set(abstract.pins) - set(roles))
    if unlisted:
        raise ValueError(f"{where}: LEF pins {unlisted} have no role in the pin table")
    signals = sorted(name for name, role in roles.items() if role in SIGNAL_ROLES)
    missing = [name for name in signals if name not in abstract.pins]
    if missing:
        raise ValueError(f"{where}: signal pins {missing} are not in the LEF")
    return signals


# JUDGING
def distance_squared(a, b):
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return dx * dx + dy * dy


def keeps_clear(box, others, space):
    return all(distance_squared(box, other) >= space * space for other in others)


def foreign(abstract, pin, layer):
    shapes = list(abstract.obstructions.get(layer, []))
    for name, layers in abstract.pins.items():
        if name != pin:
            shapes += layers.get(layer, [])
    return shapes


def pads(abstract, point, halves):
    x, y = point
    for half_x, half_y in halves:
        half_x, half_y = abstract.units(half_x), abstract.units(half_y)
        yield db.Box(x - half_x, y - half_y, x + half_x, y + half_y)


def met1_clear(abstract, pin, point):
    others = foreign(abstract, pin, "met1")
    space = abstract.units(MET1_SPACE)
    return any(keeps_clear(pad, others, space) for pad in pads(abstract, point, MET1_PAD_HALVES))


def via1_clear(abstract, pin, point):
    others = foreign(abstract, pin, "met2")
    space = abstract.units(MET2_SPACE)
    return any(keeps_clear(pad, others, space) for pad in pads(abstract, point, MET2_PAD_HALVES))


def escapes(abstract, pin, point):
    others = foreign(abstract, pin, "met2")
    space = abstract.units(MET2_SPACE)
    half = abstract.units(MET2_WIDTH / 2)
    x, y = point
    up = db.Box(x - half, y, x + half, abstract.outline.top)
    down = db.Box(x - half, abstract.outline.bottom, x + half, y)
    return keeps_clear(up, others, space) or keeps_clear(down, others, space)


def on_pin(abstract, pin, point):
    x, y = point
    return any(box.left <= x <= box.right and box.bottom <= y <= box.top
               for box in abstract.pins[pin].get("li1", []))


def candidates(abstract, pin, site, offset, tracks):
    outline = abstract.outline
    for k in range(round(outline.width() / abstract.units(site))):
        for track in tracks:
            point = (outline.left + abstract.units(offset + k * site), outline.bottom + abstract.units(track))
            if on_pin(abstract, pin, point):
                yield point


def microns(abstract, point):
    return tuple(round(value * abstract.dbu, 6) for value in point)


def access_points(abstract, pin, site, offset, tracks):
    points = []
    for point in candidates(abstract, pin, site, offset, tracks):
        if met1_clear(abstract, pin, point) and via1_clear(abstract, pin, point) and escapes(abstract, pin, point):
            points.append(microns(abstract, point))
    return points


# DRAWN CELLS
@pytest.mark.parametrize("cell", CELLS)
def test_every_signal_pin_has_an_access_point(cell):
    site, offset, tracks = rules()
    path = ROOT / "cells" / cell / f"{cell}.lef"
    abstract = read_lef(path, cell)
    for pin in signal_pins(abstract, pin_roles(cell), path):
        assert access_points(abstract, pin, site, offset, tracks), f"{cell}/{pin} has no access point"


# SMALL CASES
LEF_CASE = """MACRO case
  SIZE 0.920 BY 2.040 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.845 0.475 1.015 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT {obs} ;
  END
END case
"""


def case_lef(width, pins, obstructions=None):
    lines = ["VERSION 5.7 ;", "MACRO case", "  CLASS CORE ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {width:.3f} BY 2.040 ;"]
    for name, layers in pins.items():
        lines += [f"  PIN {name}", "    USE SIGNAL ;", "    PORT"]
        for layer, rects in layers.items():
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {rect} ;" for rect in rects]
        lines += ["    END", f"  END {name}"]
    if obstructions:
        lines.append("  OBS")
        for layer, rects in obstructions.items():
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {rect} ;" for rect in rects]
        lines.append("  END")
    lines += ["END case", "END LIBRARY", ""]
    return "\n".join(lines)


def read_case(tmp_path, text):
    path = tmp_path / "case.lef"
    path.write_text(text)
    return read_lef(path, "case")


# A gate pad that holds one candidate point, (0.69, 0.85), in a three-site cell.
GATE_PAD = {"li1": ["0.525 0.845 0.855 1.015"]}


def gate_pad_points(tmp_path, obstructions, pins=None):
    abstract = read_case(tmp_path, case_lef(1.38, {"A": GATE_PAD, **(pins or {})}, obstructions))
    return access_points(abstract, "A", 0.46, 0.23, [0.51, 0.85, 1.19, 1.53])


@pytest.mark.parametrize("obs, reachable", [
    ("0.600 0.700 0.800 1.000", True),
    ("0.480 0.700 0.800 1.000", False),
    ("0.485 0.700 0.800 1.000", True),
    ("0.484 0.700 0.800 1.000", False),
    ("0.000 1.106 0.800 1.300", True),
    ("0.000 1.104 0.800 1.300", False),
])
def test_foreign_met1_just_past_the_spacing(tmp_path, obs, reachable):
    abstract = read_case(tmp_path, LEF_CASE.format(obs=obs))
    points = access_points(abstract, "A", 0.46, 0.23, [0.85])
    assert bool(points) is reachable


def test_pin_off_every_point_has_none(tmp_path):
    text = LEF_CASE.format(obs="0.6 1.6 0.8 1.7").replace("0.145 0.845 0.475 1.015", "0.240 0.845 0.680 1.015")
    abstract = read_case(tmp_path, text)
    assert access_points(abstract, "A", 0.46, 0.23, [0.85]) == []


def test_pin_under_a_met2_span_has_none(tmp_path):
    obstructions = {
        "met1": ["0.000 0.440 1.380 0.580", "0.000 1.120 1.380 1.260", "0.000 1.460 1.380 1.600"],
        "met2": ["0.000 0.860 1.380 1.000"],
    }
    abstract = read_case(tmp_path, case_lef(1.38, {"A": GATE_PAD}, obstructions))
    point = (abstract.units(0.69), abstract.units(0.85))
    assert met1_clear(abstract, "A", point)
    assert not via1_clear(abstract, "A", point)
    assert access_points(abstract, "A", 0.46, 0.23, [0.51, 0.85, 1.19, 1.53]) == []


@pytest.mark.parametrize("span, reachable", [
    ("0.000 1.120 1.380 1.260", True),
    ("0.000 1.119 1.380 1.260", False),
    ("0.000 0.440 1.380 0.580", True),
    ("0.000 0.440 1.380 0.581", False),
    ("0.000 0.780 0.420 0.920", True),
    ("0.000 0.780 0.421 0.920", False),
    ("0.960 0.780 1.380 0.920", True),
    ("0.959 0.780 1.380 0.920", False),
])
def test_met2_span_just_past_the_via1_pad(tmp_path, span, reachable):
    assert bool(gate_pad_points(tmp_path, {"met2": [span]})) is reachable


@pytest.mark.parametrize("spans, reachable", [
    (["0.000 1.400 1.380 1.540"], True),
    (["0.000 0.160 1.380 0.300"], True),
    (["0.000 1.400 1.380 1.540", "0.000 0.160 1.380 0.300"], False),
    (["0.000 1.400 0.480 1.540", "0.000 0.160 1.380 0.300"], True),
    (["0.000 1.400 0.481 1.540", "0.000 0.160 1.380 0.300"], False),
    (["0.900 1.400 1.380 1.540", "0.000 0.160 1.380 0.300"], True),
    (["0.899 1.400 1.380 1.540", "0.000 0.160 1.380 0.300"], False),
    (["0.000 1.400 1.380 1.540", "0.000 0.160 0.480 0.300"], True),
    (["0.000 1.400 1.380 1.540", "0.000 0.160 0.481 0.300"], False),
    (["0.000 1.400 1.380 1.540", "0.900 0.160 1.380 0.300"], True),
    (["0.000 1.400 1.380 1.540", "0.899 0.160 1.380 0.300"], False),
])
def test_met2_escape_to_either_edge(tmp_path, spans, reachable):
    assert bool(gate_pad_points(tmp_path, {"met2": spans})) is reachable


@pytest.mark.parametrize("order", [1, -1])
def test_met2_above_and_below_in_either_order(tmp_path, order):
    spans = ["0.000 1.400 0.920 1.540", "0.460 0.200 1.380 0.340"][::order]
    abstract = read_case(tmp_path, case_lef(1.84, {"A": {"li1": ["0.145 0.845 1.705 1.015"]}}, {"met2": spans}))
    points = access_points(abstract, "A", 0.46, 0.23, [0.51, 0.85, 1.19, 1.53])
    assert points == [(0.23, 0.85), (1.15, 0.85), (1.61, 0.85)]


@pytest.mark.parametrize("owner, reachable", [("A", True), ("B", False)])
def test_met2_of_another_net_blocks(tmp_path, owner, reachable):
    span = {"met2": ["0.300 0.780 0.480 0.920"]}
    pins = {"A": {**GATE_PAD, **(span if owner == "A" else {})},
            "B": {"li1": ["1.000 0.215 1.170 0.675"], **(span if owner == "B" else {})}}
    abstract = read_case(tmp_path, case_lef(1.38, pins))
    assert bool(access_points(abstract, "A", 0.46, 0.23, [0.85])) is reachable


# INPUTS THAT MUST FAIL
@pytest.mark.parametrize("rect", ["0.6 0.7", "0.6 0.7 0.8 x", "0.6 0.7 0.8 0.9 1.0"])
def test_garbled_rect_fails(tmp_path, rect):
    with pytest.raises(ValueError):
        read_case(tmp_path, LEF_CASE.format(obs=rect))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ValueError):
        read_lef(tmp_path / "case.lef", "case")


def test_lef_without_size_fails(tmp_path):
    with pytest.raises(ValueError, match="no SIZE"):
        read_case(tmp_path, LEF_CASE.format(obs="0.6 1.6 0.8 1.7").replace("  SIZE 0.920 BY 2.040 ;\n", ""))


def test_lef_without_the_macro_fails(tmp_path):
    with pytest.raises(ValueError, match="no MACRO"):
        read_case(tmp_path, "this is not a LEF\n")


def test_via_inside_the_macro_fails(tmp_path):
    text = case_lef(1.38, {"A": GATE_PAD}).replace("  END A", "  END A\n  OBS\n      VIA 0.690 1.530 M1M2_PR ;\n  END")
    with pytest.raises(ValueError, match="VIA"):
        read_case(tmp_path, text)


def test_no_signal_pins_where_the_cell_has_inputs_fails(tmp_path):
    abstract = read_case(tmp_path, case_lef(0.92, {"VGND": {"met1": ["0.000 -0.240 0.920 0.240"]}}))
    with pytest.raises(ValueError, match="not in the LEF"):
        signal_pins(abstract, {"A": "input", "Y": "output", "VGND": "ground"}, "case")


def test_lef_pin_without_a_role_fails(tmp_path):
    abstract = read_case(tmp_path, case_lef(1.38, {"A": GATE_PAD, "B": {"li1": ["1.000 0.215 1.170 0.675"]}}))
    with pytest.raises(ValueError, match="no role"):
        signal_pins(abstract, {"A": "input"}, "case")


def test_rules_without_tracks_fail(tmp_path):
    path = tmp_path / "rules.tcl"
    path.write_text("dict set table site_width 0.46\ndict set table pin_x_offset 0.23\n")
    with pytest.raises(ValueError):
        rules(path)
