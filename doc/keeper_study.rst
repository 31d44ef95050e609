Keeper study
============

Each C-element holds its state on the node ``state``. The NMOS network
A·B + Y·(A + B) pulls it down, a two-high PMOS stack pulls it up, and one
weak keeper PMOS, gated by Y, holds it high. The output inverter drives Y
from ``state``. Writing a 0 into the state node, with both inputs rising and
Y rising, is the only write that fights the keeper. Holding a 1 rests on the
keeper alone, and a glitch on the input that agrees with Y opens part of the
NMOS network against it. A short keeper slows or stops the write, and a long
one lets the glitch pull the state node off its rail. The study finds the
keeper lengths between those bounds for chime_c2_1 and both rails of
chime_drreg_1 at 25 corner points, with 30 mismatch samples at each.

chime_drreg_1 holds two such C-elements, one per rail, which share only the
EN device of their series stacks. Each rail has its own keeper, and the study
judges each rail as a sample of its own.

How a job runs
--------------

One job is one cell at one corner point and one keeper length. It is one
ngspice run with one thread in its own folder under
``build/keeper_study/``.

- The deck holds 30 instances of the cell. In the kit's ``_mm`` sections
  every device draws its own threshold offset, so each instance is one
  mismatch sample. At tt 1.80 V 25 C the 30 write-up delays of chime_c2_1
  spread from 144.7 to 165.5 ps (the first run under Cross-checks), so the
  draws do differ.
- The seed follows from the cell and the point alone. Every keeper length
  at a point therefore sees the same draws, and a weak sample stays the same
  sample across a sweep.
- Each output drives four inverters built from the devices of inv_1 (NMOS
  0.42/0.15, PMOS 0.55/0.15).
- The netlist is the one ``signoff extract`` writes, unless ``--netlist``
  names another. A keeper length is set in a copy of it, on the PMOS whose
  gate is the rail's output and whose terminals are its state node and VPWR.
  The job fails unless each rail has exactly one such device.
- A failed ngspice measure makes its sample fail. A missing or garbled value,
  a transient that stops early or any other simulator error makes the job
  fail.

Every instance runs through the sequence below. For chime_drreg_1, A stands
for the rail's data input and B for EN, the other data input stays low, and
the false rail repeats the sequence from 46 ns.

+-------------------+----------------------------------------+----------------------------+
| Time (ns)         | Inputs                                 | Test                       |
+===================+========================================+============================+
| 0 to 1.0          | both low, state node high              | start                      |
+-------------------+----------------------------------------+----------------------------+
| 2.0 to 8.1        | A high, B glitched to 40% of VDD       | hold with Y low, order a   |
+-------------------+----------------------------------------+----------------------------+
| 9.8 to 15.9       | B high, A glitched to 40% of VDD       | hold with Y low, order b   |
+-------------------+----------------------------------------+----------------------------+
| 17.0 to 23.0      | both rise together                     | write up                   |
+-------------------+----------------------------------------+----------------------------+
| 24.0 to 30.1      | A high, A glitched to 60% of VDD       | hold with Y high, order a  |
+-------------------+----------------------------------------+----------------------------+
| 31.8 to 37.9      | B high, B glitched to 60% of VDD       | hold with Y high, order b  |
+-------------------+----------------------------------------+----------------------------+
| 39.0 to 45.0      | both fall together                     | write down                 |
+-------------------+----------------------------------------+----------------------------+

Edges take 100 ps and a glitch lasts 1 ns at half height. Between two holds
the inputs pass through the pair that agrees with Y, so that a change of
order is never a write.

+----------------+------------------------------------------------------+-----------------------------+
| Figure         | Measured                                             | The sample fails when       |
+================+======================================================+=============================+
| write          | from the inputs' 50% to the output's 50%, each       | it exceeds 5 ns or the      |
|                | direction                                            | output never crosses        |
+----------------+------------------------------------------------------+-----------------------------+
| hold           | larger of the output's excursion from its rail over  | it exceeds 10% of VDD       |
|                | the glitch and the 5 ns after, and the state node's  |                             |
|                | distance from its rail 5 ns after the glitch         |                             |
+----------------+------------------------------------------------------+-----------------------------+
| crossing       | the output during a hold                             | it reaches VDD/2            |
+----------------+------------------------------------------------------+-----------------------------+
| dip            | the state node's worst distance from its rail over   | it exceeds 40% of VDD       |
|                | the glitch and the 5 ns after                        |                             |
+----------------+------------------------------------------------------+-----------------------------+

The points are the process sections tt, ss, ff, sf and fs, each at 1.60 V
and 1.95 V at -40 C and 100 C, and at 1.80 V 25 C. Corners carry the names
of their sections in the kit's combined model library.

Running it
----------

+--------------------------------------------------------------+-------------------------------------------------+
| Command                                                      | Run                                             |
+==============================================================+=================================================+
| ``make keeper-study``                                        | CI check: extracted cells at their drawn keeper |
|                                                              | length, all 25 points                           |
+--------------------------------------------------------------+-------------------------------------------------+
| ``make keeper-sweep``                                        | sweep on the extracted cells                    |
+--------------------------------------------------------------+-------------------------------------------------+
| ``python3 bench/keeper_study.py --sweep``                    | sweep on the schematics                         |
| ``--netlist cells/chime_c2_1/chime_c2_1.spice``              |                                                 |
| ``--netlist cells/chime_drreg_1/chime_drreg_1.spice``        |                                                 |
+--------------------------------------------------------------+-------------------------------------------------+
| ``python3 bench/keeper_study.py chime_c2_1 --cycle``         | delays and energy of chime_c2_1 into 4 fF       |
+--------------------------------------------------------------+-------------------------------------------------+

The check prints the worst write delay in each direction, the worst hold
figure and the worst dip of each cell with their point and sample, lists
every failing sample, and exits non-zero on any failing sample or job. The
sweep runs 0.15 to 0.5 um in steps of 0.05 um and takes a point further, up
to 1.0 um, for as long as it still passes. ``--point``, ``--keeper-length``,
``--max-step``, ``-j`` and ``--reuse`` narrow or repeat a run.

Cross-checks
------------

The decks let truncation error set the time step, up to 200 ps, with
``reltol=1e-4`` and ``trtol=1``. We compared that with a cap of 1 ps on
chime_c2_1 at tt 1.80 V 25 C with the drawn keeper.

+----------------------------------------------------+-------------+-------------+
| Figure                                             | Deck's step | 1 ps cap    |
+====================================================+=============+=============+
| write up of sample 22, the slowest                 | 165.49 ps   | 165.10 ps   |
+----------------------------------------------------+-------------+-------------+
| write down of sample 20, the slowest               | 190.61 ps   | 190.63 ps   |
+----------------------------------------------------+-------------+-------------+
| largest difference over the 30 samples, write up   |             | 0.73 ps     |
+----------------------------------------------------+-------------+-------------+
| largest difference over the 30 samples, write down |             | 0.36 ps     |
+----------------------------------------------------+-------------+-------------+
| largest difference in any dip                      |             | 0.1% of VDD |
+----------------------------------------------------+-------------+-------------+

Runs: ``python3 bench/keeper_study.py chime_c2_1 --netlist
cells/chime_c2_1/chime_c2_1.spice --point tt:1.8:25``, once as it stands and
once with ``--max-step 1p``, at commit 9544b6d. The five failing samples of
chime_c2_1 at fs 1.60 V 100 C fail in the same way with a 1 ps cap
(``--point fs:1.6:100 --keeper-length 0.3 --max-step 1p`` at commit
f23d12c).

The second table sets chime_c2_1 at tt, with both inputs switching together
in 100 ps into 4 fF, beside the row for the 10-transistor form in the option
sweep of "chime-array architecture", section "C-element and keeper". The fall delay follows both inputs falling, the rise
delay both rising, and the energy is the charge drawn from VPWR over one
rise and one fall, times VDD.

+------------------+------------------------------+------------------+
| Figure           | Schematic, keeper L = 0.3 um | Plan's sweep row |
+==================+==============================+==================+
| fall delay       | 168 ps                       | 253 ps           |
+------------------+------------------------------+------------------+
| rise delay       | 146 ps                       | 193 ps           |
+------------------+------------------------------+------------------+
| energy per cycle | 34.1 fJ                      | 44 fJ            |
+------------------+------------------------------+------------------+

Run: ``python3 bench/keeper_study.py chime_c2_1 --cycle --netlist
cells/chime_c2_1/chime_c2_1.spice`` at commit 9eb7f83. The committed
schematic gives its devices no junction areas, while the plan's sweep used
estimated ones, so the two rows do not describe the same circuit. The
extracted cell gives the figure to compare.

Schematic sweep
---------------

These windows are schematic runs, from ``python3 bench/keeper_study.py
--sweep --reuse --netlist cells/chime_c2_1/chime_c2_1.spice --netlist
cells/chime_drreg_1/chime_drreg_1.spice -j 2`` at commit f23d12c, 740 jobs.
A window lists the keeper lengths in um at which all 30 samples pass. The
sweep ran from 0.15 um to 1.0 um, so a window that reaches either end may
reach further.

+-----------------+--------------+---------------+
| Point           | chime_c2_1   | chime_drreg_1 |
+=================+==============+===============+
| tt 1.60 V -40 C | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| tt 1.60 V 100 C | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| tt 1.95 V -40 C | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| tt 1.95 V 100 C | 0.15 to 0.65 | 0.15 to 0.85  |
+-----------------+--------------+---------------+
| tt 1.80 V 25 C  | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| ss 1.60 V -40 C | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| ss 1.60 V 100 C | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| ss 1.95 V -40 C | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| ss 1.95 V 100 C | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| ss 1.80 V 25 C  | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| ff 1.60 V -40 C | 0.15 to 0.7  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| ff 1.60 V 100 C | 0.15 to 0.85 | 0.15 to 0.8   |
+-----------------+--------------+---------------+
| ff 1.95 V -40 C | 0.15 to 0.65 | 0.15 to 0.7   |
+-----------------+--------------+---------------+
| ff 1.95 V 100 C | 0.15 to 0.6  | 0.15 to 0.55  |
+-----------------+--------------+---------------+
| ff 1.80 V 25 C  | 0.15 to 0.65 | 0.15 to 0.6   |
+-----------------+--------------+---------------+
| sf 1.60 V -40 C | 0.15 to 0.6  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| sf 1.60 V 100 C | 0.15 to 0.45 | 0.15 to 0.6   |
+-----------------+--------------+---------------+
| sf 1.95 V -40 C | 0.15 to 0.3  | 0.15 to 0.5   |
+-----------------+--------------+---------------+
| sf 1.95 V 100 C | 0.15 to 0.25 | 0.15 to 0.35  |
+-----------------+--------------+---------------+
| sf 1.80 V 25 C  | 0.15 to 0.2  | 0.15 to 0.4   |
+-----------------+--------------+---------------+
| fs 1.60 V -40 C | 0.15 to 1.0  | 0.2 to 1.0    |
+-----------------+--------------+---------------+
| fs 1.60 V 100 C | none         | none          |
+-----------------+--------------+---------------+
| fs 1.95 V -40 C | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| fs 1.95 V 100 C | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| fs 1.80 V 25 C  | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+

- No keeper length passes at fs 1.60 V 100 C, in either cell. The failing
  holds are those with Y high, where the keeper is off and the gated branch
  alone holds the state node low against the PMOS stack, whose glitched
  input PMOS is partly on. Several samples dip past 40% of VDD and some flip.
  The keeper length cannot mend this, and it stays open for the cell's
  sizing.
- Leaving that point aside, chime_c2_1 passes from 0.15 to 0.2 um and
  chime_drreg_1 from 0.2 to 0.35 um. A length of 0.2 um is the only one that
  serves both.
- The upper edges come from the holds with Y low. In chime_c2_1 the worst
  order glitches B, the input at the ground end of the series stack, while A
  is high. In chime_drreg_1 it is mostly the order that glitches EN while
  the data input is high. They close first at sf.
- The lower edge appears only in chime_drreg_1 at fs 1.60 V, where its
  data and EN stack does not write against a 0.15 um keeper in every sample.
  chime_c2_1 also misses writes at 0.15 um at fs 1.60 V 100 C, where it
  fails anyway.
- Several edges rest on a single sample of 30. At sf 1.80 V 25 C sample 1 of
  chime_c2_1 dips 45.8% at 0.25 um and flips at 0.3 um, while the other 29
  samples pass up to 0.4 um. Another draw of samples can move such an edge.

At the drawn length of 0.3 um, the check on the schematics fails in these
places, from ``python3 bench/keeper_study.py --netlist
cells/chime_c2_1/chime_c2_1.spice --netlist
cells/chime_drreg_1/chime_drreg_1.spice -j 8`` at commit 9eb7f83.

+---------------+-----------------+-----------------+------------------------+
| Cell          | Point           | Failing samples | Worst                  |
+===============+=================+=================+========================+
| chime_c2_1    | sf 1.95 V 100 C | 1               | dip 41.8%, Y low       |
+---------------+-----------------+-----------------+------------------------+
| chime_c2_1    | sf 1.80 V 25 C  | 1               | flips, Y low           |
+---------------+-----------------+-----------------+------------------------+
| chime_c2_1    | fs 1.60 V 100 C | 5               | one flips, Y high      |
+---------------+-----------------+-----------------+------------------------+
| chime_drreg_1 | fs 1.60 V 100 C | 10              | two flip on Q0, Q high |
+---------------+-----------------+-----------------+------------------------+

The worst writes at that length took 0.279 ns up and 0.325 ns down in
chime_c2_1, and 0.287 ns up and 0.350 ns down in chime_drreg_1, all at ss
1.60 V.

Spec benches
------------

The hold and write benches print the rows of the specification for the two
cells. On the schematics they give the figures below, from ``signoff sim
signoff/chime.toml hold --schematic --corner tt`` and the same for ss and for
the write bench, at commit 0e99740. The write figure is the worst of the 30
samples that signoff runs.

+------------------+-------+-------+
| Figure           | tt    | ss    |
+==================+=======+=======+
| hold.c2_1_pct    | 0.170 | 0.255 |
+------------------+-------+-------+
| hold.drreg_1_pct | 0.147 | 0.216 |
+------------------+-------+-------+
| write.c2_1_ns    | 0.176 | 0.313 |
+------------------+-------+-------+
| write.drreg_1_ns | 0.187 | 0.297 |
+------------------+-------+-------+

Extracted layouts
-----------------

The layouts of the 10-transistor cells are being redrawn, and ``signoff
extract`` does not match the present layouts to the schematics, so
``make keeper-study`` fails at extraction for now. This section takes the
figures of the first runs on the extracted cells.

+-----------------------------------+-------------------------------------+
| Run                               | Result                              |
+===================================+=====================================+
| ``make keeper-study``             | to be run on the redrawn layouts    |
+-----------------------------------+-------------------------------------+
| ``make keeper-sweep``, windows    | to be run on the redrawn layouts    |
+-----------------------------------+-------------------------------------+
| ``--cycle`` on the extracted cell | to be run on the redrawn layouts    |
+-----------------------------------+-------------------------------------+

Run time
--------

The check at the drawn length on the schematics took 4 min 45 s at ``-j 8``
on an otherwise idle machine, with 1,882 s of CPU (the run above, at commit
9eb7f83). A chime_c2_1 deck took 16 to 21 s and a chime_drreg_1 deck 52 to
103 s, each including the model library's load, which takes about 9 s in a
lone run, and each
chime_drreg_1 run peaked at about 1 GB of memory. The schematic sweep took
about four hours at two parallel runs on a shared machine.
