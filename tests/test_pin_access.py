import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules as rules_file  # noqa: E402
CELLS = sorted(path.parent.name for path in (ROOT / "cells").glob("*/*.tcl"))

# A via from li1 to met1 at an access point needs its met1 pad, 0.29 x 0.23 um
# around the point in either orientation, and met1 spacing to every other
# net's met1.
PAD_HALVES = ((0.145, 0.115), (0.115, 0.145))
MET1_SPACE = 0.14


def rules(path=rules_file.RULES):
    site, offset, tracks = rules_file.read(("site_width", "pin_x_offset", "pin_tracks"), path)
    return site, offset, tracks if isinstance(tracks, list) else [tracks]


def rects(block):
    shapes = []
    layer = None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            if layer is None or len(words) < 6:
                raise ValueError(f"unreadable LEF line: {line.strip()}")
            shapes.append((layer, tuple(float(v) for v in words[1:5])))
    return shapes


def lef_shapes(path):
    text = path.read_text()
    size = re.search(r"SIZE ([\d.]+) BY", text)
    if not size:
        raise ValueError(f"{path}: no SIZE")
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.S | re.M):
        if "USE SIGNAL" in body:
            pins[name] = rects(body)
    obstruction = re.search(r"^  OBS\n(.*?)^  END$", text, re.S | re.M)
    others = rects(obstruction.group(1)) if obstruction else []
    return float(size.group(1)), pins, others


def inside(point, rect):
    x, y = point
    return rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3]


def distance(pad, rect):
    dx = max(0.0, rect[0] - pad[2], pad[0] - rect[2])
    dy = max(0.0, rect[1] - pad[3], pad[1] - rect[3])
    return math.hypot(dx, dy)


def clear(point, rects):
    x, y = point
    for half_x, half_y in PAD_HALVES:
        pad = (x - half_x, y - half_y, x + half_x, y + half_y)
        if all(distance(pad, rect) >= MET1_SPACE - 1e-9 for rect in rects):
            return True
    return False


def access_points(width, pin, pins, others, site, offset, tracks):
    foreign = [rect for layer, rect in others if layer == "met1"]
    foreign += [rect for name, shapes in pins.items() if name != pin for layer, rect in shapes if layer == "met1"]
    points = []
    for k in range(round(width / site)):
        for y in tracks:
            point = (round(offset + k * site, 6), y)
            if any(layer == "li1" and inside(point, rect) for layer, rect in pins[pin]):
                if clear(point, foreign):
                    points.append(point)
    return points


@pytest.mark.parametrize("cell", CELLS)
def test_every_signal_pin_has_an_access_point(cell):
    site, offset, tracks = rules()
    width, pins, others = lef_shapes(ROOT / "cells" / cell / f"{cell}.lef")
    for pin in pins:
        assert access_points(width, pin, pins, others, site, offset, tracks), f"{cell}/{pin} has no access point"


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


@pytest.mark.parametrize("obs, reachable", [
    ("0.600 0.700 0.800 1.000", True),
    ("0.480 0.700 0.800 1.000", False),
    ("0.485 0.700 0.800 1.000", True),
    ("0.484 0.700 0.800 1.000", False),
    ("0.000 1.106 0.800 1.300", True),
    ("0.000 1.104 0.800 1.300", False),
])
def test_foreign_met1_just_past_the_spacing(tmp_path, obs, reachable):
    path = tmp_path / "case.lef"
    path.write_text(LEF_CASE.format(obs=obs))
    width, pins, others = lef_shapes(path)
    points = access_points(width, "A", pins, others, 0.46, 0.23, [0.85])
    assert bool(points) is reachable


def test_pin_off_every_point_has_none(tmp_path):
    path = tmp_path / "case.lef"
    path.write_text(LEF_CASE.format(obs="0.6 1.6 0.8 1.7").replace("0.145 0.845 0.475 1.015", "0.240 0.845 0.680 1.015"))
    width, pins, others = lef_shapes(path)
    assert access_points(width, "A", pins, others, 0.46, 0.23, [0.85]) == []


def test_garbled_rect_fails(tmp_path):
    path = tmp_path / "case.lef"
    path.write_text(LEF_CASE.format(obs="0.6 0.7"))
    with pytest.raises(ValueError):
        lef_shapes(path)


def test_rules_without_tracks_fail(tmp_path):
    path = tmp_path / "rules.tcl"
    path.write_text("dict set table site_width 0.46\ndict set table pin_x_offset 0.23\n")
    with pytest.raises(ValueError):
        rules(path)
