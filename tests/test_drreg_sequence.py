import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = pathlib.Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# EN and D1 rise at 1 ns, D1 returns to spacer at 3 ns with EN high, D0 rises
# at 5 ns and EN falls at 7 ns.
DECK = """\
* chime_drreg_1 release of Q1 after D0 arrives with EN high
.lib {library} tt
.include {netlist}
.param vdd=1.8
.temp 25

VPWR vpwr 0 {{vdd}}
VGND vgnd 0 0
VEN en 0 PWL(0 0 1.0n 0 1.1n {{vdd}} 7.0n {{vdd}} 7.1n 0)
VD1 d1 0 PWL(0 0 1.0n 0 1.1n {{vdd}} 3.0n {{vdd}} 3.1n 0)
VD0 d0 0 PWL(0 0 5.0n 0 5.1n {{vdd}})
XDUT d1 d0 en q1 q0 v vgnd vpwr vpwr vgnd chime_drreg_1
.nodeset v(xdut.state1)={{vdd}} v(xdut.state0)={{vdd}} v(q1)=0 v(q0)=0

.control
set num_threads=1
tran 1p 12n 0 10p
meas tran q1_held find v(q1) at=6.9n
meas tran q0_held find v(q0) at=6.9n
meas tran q1_released find v(q1) at=11.9n
echo "SEQ_BEGIN"
print q1_held
print q0_held
print q1_released
echo "SEQ_END"
.endc
.end
"""


def run_sequence(netlist, folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "sequence.sp").write_text(DECK.format(library=LIBRARY, netlist=netlist))
    result = subprocess.run(["ngspice", "-b", "sequence.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    block = result.stdout.split("SEQ_BEGIN")[-1].split("SEQ_END")[0]
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", block))
    assert set(values) == {"q1_held", "q0_held", "q1_released"}, result.stdout[-2000:]
    return {name: float(value) / 1.8 for name, value in values.items()}


def q1_releases(levels):
    assert levels["q1_held"] > 0.9 and levels["q0_held"] > 0.9, levels
    return levels["q1_released"] < 0.1


def test_q1_falls_when_enable_falls(tmp_path):
    netlist = ROOT / "cells" / "chime_drreg_1" / "chime_drreg_1.spice"
    assert q1_releases(run_sequence(netlist, tmp_path))


def test_shared_gated_enable_is_caught(tmp_path):
    netlist = ROOT / "tests" / "cases" / "chime_drreg_1_shared_branch.spice"
    assert not q1_releases(run_sequence(netlist, tmp_path))
