import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import kit_compare  # noqa: E402
from char.cell import CharError  # noqa: E402

LIBRARY = """/* a comment */
library ("small") {
    nom_voltage : 1.80;
    capacitive_load_unit (1.0, "pf");
    cell ("gate") {
        area : 2.5;
        pin ("A") { capacitance : 0.002; direction : "input"; }
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("del") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("1.0, 2.0", \\
                            "3.0, 4.0");
                }
            }
        }
    }
}
"""


def rise_table(text=LIBRARY):
    cell = kit_compare.parse(text).child("cell", "gate")
    timing = cell.child("pin", "Y").child("timing")
    return kit_compare.Table(timing.child("cell_rise"))


def test_attributes_and_groups():
    library = kit_compare.parse(LIBRARY)
    assert library.number("nom_voltage") == 1.8
    assert library.complex["capacitive_load_unit"] == ["1.0", "pf"]
    assert library.child("cell", "gate").child("pin", "A").number("capacitance") == 0.002


def test_bilinear_lookup():
    table = rise_table()
    assert table(0.1, 0.001) == 1.0
    assert table(0.3, 0.003) == 4.0
    assert table(0.2, 0.002) == pytest.approx(2.5)


def test_outside_grid_refused():
    with pytest.raises(CharError):
        rise_table()(0.5, 0.002)


def test_short_row_refused():
    with pytest.raises(CharError):
        rise_table(LIBRARY.replace('"3.0, 4.0"', '"3.0"'))


def test_unclosed_group_refused():
    with pytest.raises(CharError):
        kit_compare.parse(LIBRARY.rstrip()[:-1])


def test_missing_group_refused():
    with pytest.raises(CharError):
        kit_compare.parse(LIBRARY).child("cell", "other")


def test_truncated_statement_refused():
    with pytest.raises(CharError):
        kit_compare.parse(LIBRARY[:LIBRARY.index("area") + 6])
