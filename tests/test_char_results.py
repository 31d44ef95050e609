import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import deck, results  # noqa: E402
from char.cell import LOADS_PF, SLEWS_NS, CharError, read_cell  # noqa: E402

PINS = ["A", "B"]
C2 = read_cell("chime_c2_1")


def flat(value):
    return [[value] * len(LOADS_PF) for _ in SLEWS_NS]


def block(header, values=None, failed=None):
    values = values or {name: 1e-10 for name in deck.GRID_MEASURES}
    lines = [header]
    for name, value in values.items():
        lines.append("%s = %s" % (name, value))
    if failed:
        lines.append(" meas tran %s trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1 failed!" % failed)
    lines.append("CHAR_DONE")
    return lines


def whole_log(failed_at=None, garbled_at=None):
    lines = []
    for pin in PINS:
        for slew in SLEWS_NS:
            for load in LOADS_PF:
                values = {name: 1e-10 for name in deck.GRID_MEASURES}
                failed = None
                if (pin, slew, load) == failed_at:
                    del values["delay_fall"]
                    failed = "delay_fall"
                if (pin, slew, load) == garbled_at:
                    values["slew_rise"] = "1.2e-1O"
                lines += block("CHAR_POINT %s %.6gn %.6gp" % (pin, slew / 0.6, load), values, failed)
    lines.append("CHAR_FINISHED")
    return "\n".join(lines) + "\n"


def parse(text, errors=""):
    return results.parse_log(text, errors, deck.points(C2))


# SLOWEST SIDE STATE
@pytest.mark.parametrize("order", [("B=1", "B=0"), ("B=0", "B=1")])
def test_slowest_side_state_in_both_orders(order):
    tables = {order[0]: flat(0.20), order[1]: flat(0.21)}
    assert results.slowest(tables) == order[1]


def test_no_side_state_fails():
    with pytest.raises(CharError):
        results.slowest({})


# TABLE INDEX
def test_lookup_on_last_grid_point():
    table = [[i * 10 + j for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]
    assert results.lookup(table, SLEWS_NS[-1], LOADS_PF[-1]) == pytest.approx(66)


@pytest.mark.parametrize("slew, load", [(SLEWS_NS[-1] * 1.001, LOADS_PF[0]), (SLEWS_NS[0], LOADS_PF[-1] * 1.001)])
def test_lookup_just_past_last_grid_point_fails(slew, load):
    with pytest.raises(CharError):
        results.lookup(flat(1.0), slew, load)


# NGSPICE OUTPUT
def test_clean_log_parses():
    grid = parse(whole_log())
    assert len(grid) == 2 * len(SLEWS_NS) * len(LOADS_PF)


def test_failed_measurement_fails():
    with pytest.raises(CharError, match="delay_fall failed"):
        parse(whole_log(failed_at=("B", SLEWS_NS[3], LOADS_PF[2])))


def test_garbled_value_fails():
    with pytest.raises(CharError, match="garbled"):
        parse(whole_log(garbled_at=("A", SLEWS_NS[0], LOADS_PF[0])))


def test_missing_output_fails():
    with pytest.raises(CharError):
        parse("")


def test_truncated_output_fails():
    text = whole_log()
    with pytest.raises(CharError):
        parse(text[:len(text) // 2])


def test_aborted_simulation_fails():
    with pytest.raises(CharError, match="aborted"):
        parse(whole_log(), "tran simulation(s) aborted\n")


# LEAKAGE OPERATING POINT
VDD = 1.8


def leakage_log(values=None, drop=None):
    values = values or {}
    lines = ["No. of Data Rows : 1", "CHAR_LEAKAGE"]
    for name, _, held, _ in C2.leakage_states():
        for key, value in (("leak_" + name, 2e-11), ("out_%s_y" % name, held["Y"] * VDD)):
            if key != drop:
                lines.append("%s = %s" % (key, values.get(key, value)))
    lines += ["CHAR_DONE", "CHAR_FINISHED"]
    return "\n".join(lines) + "\n"


def parse_leakage(text, errors=""):
    return results.parse_leakage(text, errors, C2.leakage_states(), VDD)


def test_clean_leakage_parses():
    power = parse_leakage(leakage_log({"leak_both": "1.5e-11"}))
    assert power == {"none": 2e-11, "side": 2e-11, "both": 1.5e-11, "pin": 2e-11}


def test_missing_leakage_value_fails():
    with pytest.raises(CharError, match="no value for leak_side"):
        parse_leakage(leakage_log(drop="leak_side"))


def test_missing_output_level_fails():
    with pytest.raises(CharError, match="no value for out_pin_y"):
        parse_leakage(leakage_log(drop="out_pin_y"))


def test_garbled_leakage_value_fails():
    with pytest.raises(CharError, match="garbled"):
        parse_leakage(leakage_log({"leak_none": "1.2e-1l"}))


def test_leakage_without_end_fails():
    with pytest.raises(CharError):
        parse_leakage(leakage_log().replace("CHAR_DONE\nCHAR_FINISHED\n", ""))


def test_failed_operating_point_fails():
    with pytest.raises(CharError, match="cannot"):
        parse_leakage(leakage_log(), "Error: cannot compute the operating point\n")


@pytest.mark.parametrize("power", ["0", "-3e-12"])
def test_leakage_without_power_fails(power):
    with pytest.raises(CharError, match="power"):
        parse_leakage(leakage_log({"leak_pin": power}))


def test_output_just_inside_the_rail_margin_passes():
    parse_leakage(leakage_log({"out_side_y": 0.099 * VDD, "out_both_y": 0.901 * VDD}))


@pytest.mark.parametrize("state, level", [("side", 0.101 * VDD), ("both", 0.899 * VDD)])
def test_output_just_past_the_rail_margin_fails(state, level):
    with pytest.raises(CharError, match="state %s" % state):
        parse_leakage(leakage_log({"out_%s_y" % state: level}))
