import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PAIRS = ROOT / "layout" / "pairs.py"
DECK = ROOT / "tech" / "extra.drc"

AREAID = (81, 4)
NWELL = (64, 20)
LI = (67, 20)
MARK_A = (68, 20)
MARK_B = (69, 20)

# CELLS
# ca has areaid.standardc and an nwell past it, so its boundary is not its
# bounding box; cb has no areaid and a bounding box off the origin.
CA = [(AREAID, (0.0, 0.0, 0.92, 2.04)), (NWELL, (-0.19, 1.02, 1.11, 2.23)),
      (MARK_A, (0.1, 0.5, 0.2, 0.6))]
CB = [(LI, (0.1, 0.0, 1.48, 2.04)), (MARK_B, (1.3, 0.5, 1.4, 0.6))]


def write_cell(folder, name, shapes):
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(name)
    for layer, box in shapes:
        cell.shapes(ly.layer(*layer)).insert(db.DBox(*box))
    path = folder / f"{name}.gds"
    ly.write(str(path))
    return path


def run_pairs(out, *gds):
    command = [sys.executable, str(PAIRS), "--out", str(out)] + [str(p) for p in gds]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def flat_boxes(path, layer):
    ly = db.Layout()
    ly.read(str(path))
    index = ly.find_layer(*layer)
    if index is None:
        return set()
    region = db.Region(ly.top_cell().begin_shapes_rec(index))
    return {tuple(round(v, 4) for v in (b.left, b.bottom, b.right, b.top))
            for b in (p.bbox().to_dtype(ly.dbu) for p in region.each())}


@pytest.fixture
def pairs(tmp_path):
    cells = [write_cell(tmp_path, "ca", CA), write_cell(tmp_path, "cb", CB)]
    out = tmp_path / "pairs"
    result = run_pairs(out, *cells)
    assert result.returncode == 0, result.stderr
    return out


def test_outputs(pairs):
    expected = {f"PAIR_{a}_{b}_{oa}_{ob}.gds" for a in ("ca", "cb") for b in ("ca", "cb")
                for oa in ("N", "FN") for ob in ("N", "FN")}
    expected |= {"STACK_ca.gds", "STACK_cb.gds"}
    assert {p.name for p in pairs.iterdir()} == expected
    for path in pairs.iterdir():
        ly = db.Layout()
        ly.read(str(path))
        assert [c.name for c in ly.top_cells()] == [path.stem]
        names = [c.name for c in ly.each_cell()]
        assert len(names) == len(set(names))


@pytest.mark.parametrize(
    "pair, layer, boxes",
    [
        ("PAIR_ca_cb_N_N", MARK_A, {(0.1, 0.5, 0.2, 0.6)}),
        ("PAIR_ca_cb_N_N", MARK_B, {(2.12, 0.5, 2.22, 0.6)}),
        ("PAIR_ca_cb_N_N", LI, {(0.92, 0.0, 2.3, 2.04)}),
        ("PAIR_ca_cb_FN_N", MARK_A, {(0.72, 0.5, 0.82, 0.6)}),
        ("PAIR_ca_cb_N_FN", MARK_B, {(1.0, 0.5, 1.1, 0.6)}),
        ("PAIR_ca_cb_N_FN", LI, {(0.92, 0.0, 2.3, 2.04)}),
        ("PAIR_cb_ca_N_N", MARK_B, {(1.2, 0.5, 1.3, 0.6)}),
        ("PAIR_cb_ca_N_N", AREAID, {(1.38, 0.0, 2.3, 2.04)}),
        ("PAIR_cb_ca_N_N", NWELL, {(1.19, 1.02, 2.49, 2.23)}),
        ("PAIR_ca_ca_FN_FN", MARK_A, {(0.72, 0.5, 0.82, 0.6), (1.64, 0.5, 1.74, 0.6)}),
        ("PAIR_ca_ca_N_FN", MARK_A, {(0.1, 0.5, 0.2, 0.6), (1.64, 0.5, 1.74, 0.6)}),
        ("STACK_ca", MARK_A, {(0.1, 0.5, 0.2, 0.6), (0.1, 3.48, 0.2, 3.58)}),
        ("STACK_ca", AREAID, {(0.0, 0.0, 0.92, 2.04), (0.0, 2.04, 0.92, 4.08)}),
        ("STACK_cb", MARK_B, {(1.2, 0.5, 1.3, 0.6), (1.2, 3.48, 1.3, 3.58)}),
    ],
)
def test_placements(pairs, pair, layer, boxes):
    assert flat_boxes(pairs / f"{pair}.gds", layer) == boxes


def test_missing_input_fails(tmp_path):
    cell = write_cell(tmp_path, "ca", CA)
    out = tmp_path / "pairs"
    result = run_pairs(out, cell, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "absent.gds does not exist" in result.stderr
    assert not out.exists()


# The poly licon 0.10 inside the right edge of px is too close to the psdm on
# the left edge of ps only when ps is drawn as is.
def licon_cells(folder):
    px = write_cell(folder, "px", [(AREAID, (0.0, 0.0, 0.46, 2.04)),
                                   ((66, 20), (0.11, 0.795, 0.44, 1.065)),
                                   ((66, 44), (0.19, 0.845, 0.36, 1.015))])
    ps = write_cell(folder, "ps", [(AREAID, (0.0, 0.0, 0.46, 2.04)),
                                   ((94, 20), (0.0, 0.5, 0.2, 1.5))])
    return px, ps


def test_abutment_reaches_extra_drc(tmp_path):
    px, ps = licon_cells(tmp_path)
    out = tmp_path / "pairs"
    assert run_pairs(out, px, ps).returncode == 0
    for pair, status in [("PAIR_px_ps_N_N", 1), ("PAIR_px_ps_N_FN", 0)]:
        command = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={out / pair}.gds"]
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        assert result.returncode == status, result.stdout + result.stderr


def test_combined_file_holds_every_layout(tmp_path):
    px, ps = licon_cells(tmp_path)
    out = tmp_path / "pairs"
    combined = tmp_path / "all.gds"
    command = [sys.executable, str(PAIRS), "--out", str(out), "--combined", str(combined), str(px), str(ps)]
    assert subprocess.run(command, capture_output=True, text=True, timeout=120).returncode == 0

    ly = db.Layout()
    ly.read(str(combined))
    top = ly.top_cell()
    children = sorted(ly.cell(index).name for index in top.each_child_cell())
    assert children == sorted(path.stem for path in out.iterdir())

    # PAIR_px_ps_N_N and PAIR_ps_px_FN_FN put the licon 0.10 from psdm, and
    # the grid adds no other.
    result = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={combined}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "extra.drc: 2 violations in all" in result.stdout


# Cell met2 0.07 inside each abutting edge gives exactly the 0.14 spacing;
# 0.065 is past it in the pair, and the lone cell breaks the side margin.
@pytest.mark.parametrize("inset, pair_count, cell_count", [(0.07, 0, 0), (0.065, 1, 1)])
def test_met2_across_abutment(tmp_path, inset, pair_count, cell_count):
    met2 = (69, 20)
    left = write_cell(tmp_path, "ma", [(AREAID, (0.0, 0.0, 0.92, 2.04)),
                                       (met2, (0.3, 0.38, 0.92 - inset, 0.64))])
    right = write_cell(tmp_path, "mb", [(AREAID, (0.0, 0.0, 0.92, 2.04)),
                                        (met2, (0.07, 0.38, 0.6, 0.64))])
    out = tmp_path / "pairs"
    assert run_pairs(out, left, right).returncode == 0
    for layout, count in [(out / "PAIR_ma_mb_N_N.gds", pair_count), (left, cell_count)]:
        result = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={layout}"],
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == (1 if count else 0), result.stdout + result.stderr
        assert f"extra.drc: {count} violations" in result.stdout
