import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import deck, results, run  # noqa: E402
from char.cell import LOADS_PF, SLEWS_NS, CharError, Corner, read_cell, truth  # noqa: E402

PPG = read_cell("chime_ppg_dr_1")
TT = Corner("tt", "tt", 1.8, 25)


# EXPRESSIONS
@pytest.mark.parametrize("levels, value", [
    ({"A1": 0, "A0": 0, "B1": 0, "B0": 0}, True),
    ({"A1": 1, "A0": 0, "B1": 0, "B0": 1}, True),
    ({"A1": 1, "A0": 1, "B1": 0, "B0": 0}, False),
    ({"A1": 0, "A0": 0, "B1": 1, "B0": 1}, False),
])
def test_legal_set_of_the_partial_product(levels, value):
    assert PPG.is_legal(levels) is value


def test_unknown_name_fails():
    with pytest.raises(CharError, match="unknown name"):
        truth("A & C", {"A": 1, "B": 1})


def test_garbled_expression_fails():
    with pytest.raises(CharError, match="cannot read"):
        truth("A & | B", {"A": 1, "B": 1})


# SIDE STATES
def test_side_states_stay_inside_the_legal_set():
    assert PPG.side_states("A0", "Y0") == [{"A1": 0, "B1": 0, "B0": 1}, {"A1": 0, "B1": 1, "B0": 0}]
    assert PPG.side_states("A1", "Y1") == [{"A0": 0, "B1": 1, "B0": 0}]
    assert PPG.side_states("B1", "Y0") == [{"A1": 0, "A0": 1, "B0": 0}]


def test_every_arc_has_a_run():
    pairs = {(r.pin, r.output) for r in PPG.runs() if r.output}
    assert pairs == {("A1", "Y1"), ("B1", "Y1"), ("A1", "Y0"), ("A0", "Y0"), ("B1", "Y0"), ("B0", "Y0")}


def test_leakage_states_are_legal_and_distinct():
    states = PPG.leakage_states()
    assert len(states) == 3
    assert all(PPG.is_legal(levels) for _, levels, _, _ in states)
    assert len({tuple(outputs.values()) for _, _, outputs, _ in states}) == 3


# SLOWEST SIDE STATE OF AN ARC
def fake_grid(slow_key, fast_key):
    grid = {}
    for r in PPG.runs():
        for i in range(len(SLEWS_NS)):
            for j in range(len(LOADS_PF)):
                values = {name: -1e-15 for name in r.measures()}
                values["side_pin_fall"] = 1e-15
                if r.output:
                    delay = 2.1e-10 if r.key == slow_key else 2.0e-10
                    slew = 9e-11 if r.key == slow_key else 5e-11
                    values.update(delay_rise=delay, delay_fall=delay, slew_rise=slew, slew_fall=slew)
                grid[(r.key, i, j)] = values
    return grid


@pytest.mark.parametrize("slow, fast", [("A0_Y0_0", "A0_Y0_1"), ("A0_Y0_1", "A0_Y0_0")])
def test_slowest_side_state_is_taken_in_both_orders(slow, fast):
    leakage = {name: 1e-11 for name, *_ in PPG.leakage_states()}
    result = run.reduce(PPG, TT, fake_grid(slow, fast), leakage)
    for direction in ("rise", "fall"):
        arc = next(a for a in result.arcs if (a.pin, a.output, a.direction) == ("A0", "Y0", direction))
        assert arc.delay[0][0] == pytest.approx(0.21)
        assert arc.slew[0][0] == pytest.approx(0.09)


def test_pin_without_charge_fails():
    grid = fake_grid("A0_Y0_0", "A0_Y0_1")
    grid[("B0_quiet", 0, 0)]["side_pin_rise"] = 0.0
    leakage = {name: 1e-11 for name, *_ in PPG.leakage_states()}
    with pytest.raises(CharError, match="pin B0 capacitance"):
        run.reduce(PPG, TT, grid, leakage)


# NGSPICE OUTPUT
def whole_log(drop=None, garble=None):
    lines = []
    for key, i, j, names in deck.points(PPG):
        lines.append("CHAR_POINT %s %.6gn %.6gp" % (key, SLEWS_NS[i] / 0.6, LOADS_PF[j]))
        for name in names:
            if (key, i, j, name) == drop:
                continue
            lines.append("%s = %s" % (name, "1.0e-1x" if (key, i, j, name) == garble else "1e-10"))
        lines.append("CHAR_DONE")
    lines.append("CHAR_FINISHED")
    return "\n".join(lines) + "\n"


def test_clean_log_parses():
    grid = results.parse_log(whole_log(), "", deck.points(PPG))
    assert len(grid) == 8 * len(SLEWS_NS) * len(LOADS_PF) + 4


def test_missing_charge_of_a_quiet_run_fails():
    with pytest.raises(CharError, match="no value for side_pin_fall"):
        results.parse_log(whole_log(drop=("A0_quiet", 0, 0, "side_pin_fall")), "", deck.points(PPG))


def test_garbled_delay_fails():
    with pytest.raises(CharError, match="garbled"):
        results.parse_log(whole_log(garble=("B0_Y0_1", 6, 6, "delay_fall")), "", deck.points(PPG))


def test_blocks_out_of_order_fail():
    text = whole_log().replace("CHAR_POINT A1_Y1_0", "CHAR_POINT B1_Y1_0", 1)
    with pytest.raises(CharError, match="expected run A1_Y1_0"):
        results.parse_log(text, "", deck.points(PPG))


def test_missing_output_fails():
    with pytest.raises(CharError):
        results.parse_log("", "", deck.points(PPG))


# LEAKAGE WITH TWO OUTPUTS
def leakage_log(values=None, drop=None):
    values = values or {}
    lines = ["CHAR_LEAKAGE"]
    for name, _, held, _ in PPG.leakage_states():
        lines.append("leak_%s = %s" % (name, values.get("leak_" + name, 3e-10)))
        for output, level in held.items():
            key = "out_%s_%s" % (name, output.lower())
            if key != drop:
                lines.append("%s = %s" % (key, values.get(key, level * 1.8)))
    lines += ["CHAR_DONE", "CHAR_FINISHED"]
    return "\n".join(lines) + "\n"


def test_clean_leakage_parses():
    assert set(results.parse_leakage(leakage_log(), "", PPG.leakage_states(), 1.8)) == {"spacer", "high_y1", "high_y0"}


def test_missing_second_output_level_fails():
    with pytest.raises(CharError, match="no value for out_high_y1_y0"):
        results.parse_leakage(leakage_log(drop="out_high_y1_y0"), "", PPG.leakage_states(), 1.8)


@pytest.mark.parametrize("level, fails", [(0.179, False), (0.181, True)])
def test_quiet_output_at_the_rail_margin(level, fails):
    text = leakage_log({"out_high_y1_y0": level})
    if fails:
        with pytest.raises(CharError, match="Y0 at"):
            results.parse_leakage(text, "", PPG.leakage_states(), 1.8)
    else:
        results.parse_leakage(text, "", PPG.leakage_states(), 1.8)
