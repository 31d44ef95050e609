import pathlib
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
OFFSETS = ROOT / "layout" / "offsets.py"
AREAID = (81, 4)
MARK = (68, 20)


def write_cell(folder, name, sites):
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(name)
    cell.shapes(ly.layer(*AREAID)).insert(db.DBox(0, 0, 0.46 * sites, 2.04))
    cell.shapes(ly.layer(*MARK)).insert(db.DBox(0.1, 0.5, 0.2, 0.6))
    ly.write(str(folder / f"{name}.gds"))


def run(folder, *cells):
    output = folder / "offsets.gds"
    command = [sys.executable, str(OFFSETS), "--build", str(folder), str(output), *cells]
    return subprocess.run(command, capture_output=True, text=True, timeout=120), output


def marks(path):
    ly = db.Layout()
    ly.read(str(path))
    region = db.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(*MARK)))
    return sorted((round(b.left, 3), round(b.bottom, 3))
                  for b in (p.bbox().to_dtype(ly.dbu) for p in region.each()))


def test_every_offset_of_every_pair(tmp_path):
    write_cell(tmp_path, "chime_tap_1", 2)
    write_cell(tmp_path, "wide", 3)
    write_cell(tmp_path, "narrow", 1)
    result, output = run(tmp_path, "wide", "narrow")
    assert result.returncode == 0, result.stderr
    # wide below takes offsets 0 to 3, narrow below 0 to 1, for both
    # partners, both shared rails and both partner flips
    assert "wrote 48 stacks" in result.stdout
    found = marks(output)
    pitch = 2 * 2.04 + 4.0

    # The first stack: taps at sites 0 and 5 below, wide at 2; wide mirrored
    # above at offset 0 to share VPWR, its mark 0.5 um under the top.
    first = [mark for mark in found if mark[1] < pitch]
    assert first == sorted([(0.1, 0.5), (0.92 + 0.1, 0.5), (2.3 + 0.1, 0.5),
                            (0.1, 3.48), (0.92 + 0.1, 3.48), (2.3 + 0.1, 3.48)])

    # Stack 12 holds the same pair with the partner flipped, so its mark sits
    # 0.1 um inside the right edge of the wide cell, from x = 1.38 to 1.28.
    flipped = [mark for mark in found if 12 * pitch <= mark[1] < 13 * pitch]
    assert (round(0.92 + 1.38 - 0.2, 3), round(12 * pitch + 3.48, 3)) in flipped

    # Stack 24 shares VGND: the row of wide sits on top, its mark 0.5 um above
    # its VGND at 2.04, and the mirrored partner's mark 0.5 um below it.
    ground = [mark for mark in found if 24 * pitch <= mark[1] < 25 * pitch]
    assert (0.92 + 0.1, round(24 * pitch + 2.54, 3)) in ground
    assert (0.92 + 0.1, round(24 * pitch + 1.44, 3)) in ground


def test_missing_cell_fails(tmp_path):
    write_cell(tmp_path, "chime_tap_1", 2)
    result, output = run(tmp_path, "absent")
    assert result.returncode != 0
    assert "absent.gds does not exist" in result.stderr
    assert not output.exists()


def test_cell_without_areaid_fails(tmp_path):
    write_cell(tmp_path, "chime_tap_1", 2)
    ly = db.Layout()
    ly.create_cell("bare").shapes(ly.layer(*MARK)).insert(db.Box(0, 0, 100, 100))
    ly.write(str(tmp_path / "bare.gds"))
    result, _ = run(tmp_path, "bare")
    assert result.returncode != 0
    assert "areaid" in result.stderr
