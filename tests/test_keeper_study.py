import importlib.util
import os
import pathlib
import re
import stat

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("keeper_study", ROOT / "bench" / "keeper_study.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

C2 = study.CELLS["chime_c2_1"]
DRREG = study.CELLS["chime_drreg_1"]
TT = study.Point("tt", 1.80, 25)
SF = study.Point("sf", 1.95, 100)


def sample(up=0.2, down=0.2, hold=1.0, dip=5.0, crossed=False):
    return study.Sample("Y", 1, up, down,
                        {h: hold for h in study.HOLDS},
                        {h: dip for h in study.HOLDS},
                        {h: crossed for h in study.HOLDS})


# JUDGEMENT AT THE LIMITS
@pytest.mark.parametrize("up, down", [(5.0, 0.2), (4.999, 0.2), (0.2, 4.999)])
def test_write_inside_limit_passes(up, down):
    assert study.judge(sample(up=up, down=down)) == []


@pytest.mark.parametrize("up, down", [(5.001, 0.2), (0.2, 5.001)])
def test_write_past_limit_fails(up, down):
    assert study.judge(sample(up=up, down=down))


def test_hold_limit():
    assert study.judge(sample(hold=9.999)) == []
    assert study.judge(sample(hold=10.0)) == []
    assert study.judge(sample(hold=10.001))


def test_dip_limit():
    assert study.judge(sample(dip=39.99)) == []
    assert study.judge(sample(dip=40.0)) == []
    assert study.judge(sample(dip=40.01))


def test_output_crossing_during_hold_fails():
    assert study.judge(sample(crossed=True))


def test_failed_write_measurement_fails():
    failing = sample(up=None)
    failing.failed.append("up write")
    assert study.judge(failing) == ["up write measurement failed"]


def test_write_without_value_fails():
    assert study.judge(sample(down=None))


# WORST AND GREATEST
def test_worst_takes_the_largest_in_either_order():
    assert study.worst([(1.0, "a"), (2.0, "b")]) == (2.0, "b")
    assert study.worst([(2.0, "b"), (1.0, "a")]) == (2.0, "b")
    assert study.worst([(None, "x"), (0.5, "c")]) == (0.5, "c")
    assert study.worst([]) is None


def values_for(cell, supply=1.8, **changes):
    names = study.measure_names(cell)
    values = {name: 0.0 for name in names}
    values["supply"] = supply
    values["finish"] = 45e-9
    for rail in cell.rails:
        values[rail.prefix + "up_in"] = 17.05e-9
        values[rail.prefix + "down_in"] = 39.05e-9
    for k in range(1, study.SAMPLES + 1):
        for rail in cell.rails:
            values["%sup_%d" % (rail.prefix, k)] = 17.25e-9
            values["%sdown_%d" % (rail.prefix, k)] = 39.25e-9
            for hold in study.HOLDS:
                low = hold.startswith("low")
                values["%s%s_y_%d" % (rail.prefix, hold, k)] = 0.0 if low else supply
                values["%s%s_dip_%d" % (rail.prefix, hold, k)] = supply if low else 0.0
                values["%s%s_end_%d" % (rail.prefix, hold, k)] = supply if low else 0.0
    values.update(changes)
    return values


@pytest.mark.parametrize("output, state", [(0.09, 0.036), (0.036, 0.09)])
def test_hold_figure_is_the_larger_of_output_and_state(output, state):
    values = values_for(C2, low_a_y_3=output, low_a_end_3=1.8 - state)
    third = study.samples_of(values, C2)[2]
    assert third.holds["low_a"] == pytest.approx(100 * max(output, state) / 1.8)
    assert third.holds["high_b"] == pytest.approx(0.0)


def test_high_state_figures_measure_from_the_other_rail():
    values = values_for(C2, high_b_y_5=1.8 - 0.27, high_b_end_5=0.018, high_b_dip_5=0.72)
    fifth = study.samples_of(values, C2)[4]
    assert fifth.holds["high_b"] == pytest.approx(15.0)
    assert fifth.dips["high_b"] == pytest.approx(40.0)
    assert study.judge(fifth) == ["hold high_b 15.00%"]


def test_write_delay_from_edge_to_output():
    samples = study.samples_of(values_for(C2, up_7=17.3e-9), C2)
    assert samples[6].up_ns == pytest.approx(0.25)
    assert samples[0].up_ns == pytest.approx(0.2)


def test_each_drreg_rail_is_a_sample():
    samples = study.samples_of(values_for(DRREG, q0_down_2=45.1e-9), DRREG)
    assert len(samples) == 2 * study.SAMPLES
    late = [s for s in samples if study.judge(s)]
    assert [(s.rail, s.index) for s in late] == [("Q0", 2)]


# NGSPICE OUTPUT
def log_for(values, drop=(), failed=(), tail="KS_END\n"):
    lines = ["some ngspice chatter", "KS_BEGIN"]
    lines += ["%s = %.6e" % (name, value) for name, value in values.items() if name not in drop]
    lines += [" meas tran %s when v(y)=0.9 rise=1 failed!" % name for name in failed]
    return "\n".join(lines) + "\n" + tail


def test_clean_log_parses():
    values = values_for(C2)
    parsed = study.parse_log(log_for(values), study.measure_names(C2), 45e-9)
    assert parsed == pytest.approx(values)


def test_failed_measurement_is_failed_not_zero():
    values = values_for(C2)
    parsed = study.parse_log(log_for(values, drop=["up_3"], failed=["up_3"]),
                             study.measure_names(C2), 45e-9)
    assert parsed["up_3"] == study.FAILED
    third = study.samples_of(parsed, C2)[2]
    assert study.judge(third) == ["up write measurement failed"]


def test_missing_value_is_an_error():
    with pytest.raises(study.StudyError, match="no value for low_b_dip_4"):
        study.parse_log(log_for(values_for(C2), drop=["low_b_dip_4"]), study.measure_names(C2), 45e-9)


def test_garbled_value_is_an_error():
    text = log_for(values_for(C2)).replace("down_9 = ", "down_9 = x")
    with pytest.raises(study.StudyError, match="garbled"):
        study.parse_log(text, study.measure_names(C2), 45e-9)


def test_truncated_log_is_an_error():
    with pytest.raises(study.StudyError, match="no complete result block"):
        study.parse_log(log_for(values_for(C2), tail=""), study.measure_names(C2), 45e-9)


def test_short_transient_is_an_error():
    values = values_for(C2, finish=30e-9)
    with pytest.raises(study.StudyError, match="stopped"):
        study.parse_log(log_for(values), study.measure_names(C2), 45e-9)


# NETLISTS
C2_EXTRACTED = """\
* chime_c2_1, extracted by Magic
.subckt chime_c2_1 A B Y VGND VPWR VPB VNB
X0 Y state VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.55 l=0.15
X1 VPWR Y state VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.3
X2 state A pp VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.55 l=0.15
X3 state Y ng VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Cw0 Y state 1e-16
.ends
"""


def test_keeper_found_by_connection_and_rewritten():
    assert study.keeper_lengths(C2_EXTRACTED, C2) == {"Y": 0.3}
    text = study.with_keeper_length(C2_EXTRACTED, C2, 0.45)
    assert "X1 VPWR Y state VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.45" in text
    assert "X0 Y state VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.55 l=0.15" in text
    assert "X3 state Y ng VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15" in text


def test_continued_device_line_is_rewritten():
    text = C2_EXTRACTED.replace("ps=1 w=0.42 l=0.3", "ps=1\n+ w=0.42 l=0.3")
    assert "w=0.42 l=0.2" in study.with_keeper_length(text, C2, 0.2)


def test_no_keeper_fails():
    text = C2_EXTRACTED.replace("X1 VPWR Y state", "X1 VPWR Y pp")
    with pytest.raises(study.StudyError, match="0 keeper PMOS"):
        study.with_keeper_length(text, C2, 0.3)


def test_two_keepers_fail():
    text = C2_EXTRACTED.replace("Cw0", "X4 state Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3\nCw0")
    with pytest.raises(study.StudyError, match="2 keeper PMOS"):
        study.with_keeper_length(text, C2, 0.3)


def test_drreg_rail_without_keeper_fails():
    text = (ROOT / "cells" / "chime_drreg_1" / "chime_drreg_1.spice").read_text()
    drawn = study.keeper_lengths(text, DRREG)
    assert set(drawn) == {"Q1", "Q0"} and drawn["Q1"] == drawn["Q0"]
    broken = text.replace("XMPK0 state0 Q0 VPWR", "XMPK0 state0 Q1 VPWR")
    assert broken != text
    with pytest.raises(study.StudyError, match="rail Q0: 0 keeper"):
        study.keeper_lengths(broken, DRREG)
    doubled = re.sub(r"(?m)^(XMPK1 state1 Q1 VPWR .*)$", r"\1\nXMPK2 VPWR Q1 state1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3",
                     text)
    assert doubled != text
    with pytest.raises(study.StudyError, match="rail Q1: 2 keeper"):
        study.keeper_lengths(doubled, DRREG)


def test_keeper_outside_the_cell_is_ignored():
    text = C2_EXTRACTED + ".subckt other Y state VPWR\nX9 state Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n"
    assert study.keeper_lengths(text, C2) == {"Y": 0.3}


# DECKS
def test_deck_lines_are_set_and_ports_mapped_by_name():
    template = (ROOT / "bench" / C2.deck).read_text()
    ports = ["Y", "A", "B", "VPWR", "VGND", "VNB", "VPB"]
    deck = study.deck_text(template, C2, ports, SF, 77, None)
    assert "\n.lib %s sf_mm\n" % study.LIBRARY in deck
    assert "\n.param vdd=1.95\n" in deck and "\n.temp 100\n" in deck
    assert "\n.option seed=77\n" in deck
    assert "\nXC y a b vpwr vgnd vgnd vpwr chime_c2_1\n" in deck


def test_deck_without_seed_line_fails():
    template = (ROOT / "bench" / C2.deck).read_text().replace(".option seed=1\n", "")
    with pytest.raises(study.StudyError, match="matched 0 times"):
        study.deck_text(template, C2, ["A", "B", "Y", "VGND", "VPWR", "VPB", "VNB"], TT, 1, None)


def test_wrong_ports_fail():
    template = (ROOT / "bench" / C2.deck).read_text()
    with pytest.raises(study.StudyError, match="ports"):
        study.deck_text(template, C2, ["A", "B", "Z", "VGND", "VPWR", "VPB", "VNB"], TT, 1, None)


def test_seed_depends_on_cell_and_point_only():
    assert study.seed("chime_c2_1", TT) == study.seed("chime_c2_1", study.Point("tt", 1.8, 25.0))
    assert study.seed("chime_c2_1", TT) != study.seed("chime_c2_1", SF)
    assert study.seed("chime_c2_1", TT) != study.seed("chime_drreg_1", TT)


def test_twenty_five_points():
    points = study.all_points()
    assert len(set(points)) == 25
    assert {p.process for p in points} == {"tt", "ss", "ff", "sf", "fs"}


# WINDOWS
def test_windows():
    lengths = [0.15, 0.2, 0.25, 0.3]
    assert study.window(dict(zip(lengths, [False, True, True, False])), lengths) == "0.2 to 0.25"
    assert study.window(dict(zip(lengths, [True, True, False, False])), lengths) == "0.15 to 0.2, lowest run"
    assert study.window(dict(zip(lengths, [False] * 4)), lengths) == "none"
    assert study.window(dict(zip(lengths, [True, False, True, False])), lengths) == "split: 0.15 0.25"
    assert study.window(dict(zip(lengths, [True, None, True, True])), lengths) == "undecided"


# JOBS WITHOUT A SIMULATOR
def fake_ngspice(folder, body):
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script.parent)


@pytest.mark.parametrize("body, message", [
    ("exit 0\n", "no complete result block"),
    ("echo KS_BEGIN\necho supply = 1.8\n", "no complete result block"),
    ("exit 3\n", "ngspice exited with 3"),
])
def test_job_without_results_fails(tmp_path, monkeypatch, body, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body) + os.pathsep + os.environ["PATH"])
    monkeypatch.setattr(study, "BUILD", str(tmp_path / "build"))
    netlist = tmp_path / "chime_c2_1.spice"
    netlist.write_text(C2_EXTRACTED)
    job = study.run_job(study.Job(C2, str(netlist), TT, None, None), reuse=False)
    assert message in job.error
    assert study.check([job]) == 1


def test_missing_netlist_fails(tmp_path, capsys):
    status = study.main(["chime_c2_1", "--netlist", str(tmp_path / "absent.spice"), "-j", "1"])
    assert status == 2
    assert "absent.spice" in capsys.readouterr().err


def test_missing_output_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(study, "run_ngspice", lambda folder, log: None)
    netlist = tmp_path / "chime_c2_1.spice"
    netlist.write_text(C2_EXTRACTED)
    job = study.run_job(study.Job(C2, str(netlist), TT, None, None), reuse=False)
    assert "ngspice.log" in job.error
    assert study.check([job]) == 1


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(study, "BUILD", str(tmp_path / "build"))
    netlist = tmp_path / "chime_c2_1.spice"
    netlist.write_text(C2_EXTRACTED)
    job = study.run_job(study.Job(C2, str(netlist), TT, None, None), reuse=False)
    assert "ngspice" in job.error
    assert study.check([job]) == 1


def finished_job(point, **changes):
    job = study.Job(C2, "unused", point, None, None)
    job.samples = study.samples_of(values_for(C2, **changes), C2)
    job.keepers = {"Y": 0.3}
    return job


@pytest.mark.parametrize("order", [1, -1])
def test_summary_names_the_worst_point_and_sample(capsys, order):
    jobs = [finished_job(TT, up_7=17.3e-9), finished_job(SF, up_4=17.35e-9, down_9=39.4e-9)][::order]
    assert study.check(jobs) == 0
    out = capsys.readouterr().out
    assert "worst write up:   0.300 ns at sf 1.95 V 100 C, Y sample 4" in out
    assert "worst write down: 0.350 ns at sf 1.95 V 100 C, Y sample 9" in out
    assert "keeper study: PASS" in out


def test_summary_fails_on_one_failing_sample(capsys):
    jobs = [finished_job(TT), finished_job(SF, high_a_dip_12=0.75)]
    assert study.check(jobs) == 1
    out = capsys.readouterr().out
    assert "FAIL sf 1.95 V 100 C, Y sample 12: hold high_a dip 41.7%" in out


def test_simulator_error_fails():
    with pytest.raises(study.StudyError, match="Timestep too small"):
        study.parse_log(log_for(values_for(C2)), study.measure_names(C2), 45e-9,
                        "doAnalyses: TRAN:  Timestep too small; time = 1e-08\n")
    with pytest.raises(study.StudyError, match="unknown subckt"):
        study.parse_log(log_for(values_for(C2)), study.measure_names(C2), 45e-9,
                        "Error: unknown subckt: xs1.xc chime_c2_1\n")


def test_failed_measure_message_is_allowed():
    errors = "Error: measure  up_3  when(WHEN) : out of interval\n"
    parsed = study.parse_log(log_for(values_for(C2), drop=["up_3"], failed=["up_3"]),
                             study.measure_names(C2), 45e-9, errors)
    assert parsed["up_3"] == study.FAILED


def test_garbled_keeper_length_fails():
    with pytest.raises(study.StudyError, match="not a number"):
        study.keeper_lengths(C2_EXTRACTED.replace("w=0.42 l=0.3", "w=0.42 l=0.3u"), C2)
