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

Chosen sizes
------------

Both cells use a keeper PMOS of 0.42/0.25 um on each rail and a pull-up
stack of two 0.42/0.15 um PMOS. The output inverters keep 0.42 um NMOS and
0.55 um PMOS.

+---------------+----------------------+------------------+-----------------------+
| Cell          | Keeper PMOS (W/L)    | Stack PMOS (W/L) | Width                 |
+===============+======================+==================+=======================+
| chime_c2_1    | 0.42/0.25 um         | 0.42/0.15 um     | 9 sites, 8.45 um2,    |
|               |                      |                  | goal 8 sites          |
+---------------+----------------------+------------------+-----------------------+
| chime_drreg_1 | 0.42/0.25 um on each | 0.42/0.15 um     | 23 sites, 21.58 um2,  |
|               | rail                 |                  | goal 18 sites         |
+---------------+----------------------+------------------+-----------------------+

Both widths miss their goals, for reasons given in ``signoff/pending``.

The extracted sweep gives a window of 0.2 to 0.3 um at all 25 points in
both cells, and 0.25 um is its middle. Below it, the write with Y rising
fails at fs 1.60 V, where samples against a 0.15 um keeper never switch.
Above it, the hold with Y low at sf 1.95 V 100 C lets a sample dip past 40%
of VDD at 0.35 um.

The stack was first drawn at 0.55 um. On those extracted cells no keeper
length passed chime_c2_1 at fs 1.60 V 100 C, where one sample's state node
dipped 43% of VDD in a hold with Y high. The keeper is off in that hold, so
its length cannot help. A stack no wider than the keeper lowers the dip, and
the sections under History give the runs.

How a job runs
--------------

One job is one cell at one corner point and one keeper length. It is one
ngspice run with one thread in its own folder under
``build/keeper_study/``.

- The deck holds 30 instances of the cell. In the kit's ``_mm`` sections
  every device draws its own threshold offset, so each instance is one
  mismatch sample. At tt 1.80 V 25 C the 30 write-up delays of the
  extracted chime_c2_1 spread from 205 to 237 ps (``make keeper-study`` at
  commit 6e8b57d), so the draws do differ.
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

The check at the chosen size
----------------------------

``make keeper-study`` extracts both cells and runs all 25 points with 30
samples at the drawn keeper length. No sample fails. The table gives the
worst of each figure over the 750 samples of each cell (each rail counts as
a sample in chime_drreg_1).

+---------------+--------------------+----------------------------------------+----------------------------------------+
| Figure        | Limit              | chime_c2_1                             | chime_drreg_1                          |
+===============+====================+========================================+========================================+
| write up      | 5 ns               | 0.471 ns, fs 1.60 V 100 C, sample 26   | 0.580 ns, fs 1.60 V 100 C, Q1 sample   |
|               |                    |                                        | 15                                     |
+---------------+--------------------+----------------------------------------+----------------------------------------+
| write down    | 5 ns               | 0.650 ns, ss 1.60 V -40 C, sample 10   | 0.633 ns, sf 1.60 V -40 C, Q1 sample 1 |
+---------------+--------------------+----------------------------------------+----------------------------------------+
| hold          | 10% of VDD         | 2.08%, fs 1.60 V 100 C, sample 16      | 2.58%, fs 1.60 V 100 C, Q1 sample 25   |
+---------------+--------------------+----------------------------------------+----------------------------------------+
| state-node    | 40% of VDD         | 34.2%, fs 1.60 V 100 C, sample 16      | 39.2%, fs 1.60 V 100 C, Q1 sample 25   |
| dip           |                    |                                        |                                        |
+---------------+--------------------+----------------------------------------+----------------------------------------+

Run: ``make keeper-study`` at commit 6e8b57d.

The worst dips are single samples in the hold with Y high in which the
glitched input is the one at the VPWR end of the PMOS stack (B in
chime_c2_1, EN in chime_drreg_1) and the other input is low. That input's
NMOS in the gated branch is weakened by the same glitch that opens its
PMOS. In both cells the next sample dips about 26%, so the margin of
chime_drreg_1, 0.8% of VDD, rests on one draw of 30. The keeper is off in
this hold. A longer stack PMOS is the remedy if a larger draw finds a
sample past 40%. With the four stack PMOS of the extracted chime_drreg_1
edited to 0.18 um long, the worst dip at fs 1.60 V 100 C fell to 18.0%, and
the worst write down at ss 1.60 V -40 C rose from 0.629 ns to 0.712 ns
(``python3 bench/keeper_study.py chime_drreg_1 --netlist FILE --point
fs:1.6:100 --point ss:1.6:-40 --point fs:1.6:-40`` on an edited copy that
was not kept, at commit 6e8b57d).

Cycle of chime_c2_1 against the plan and the kit
------------------------------------------------

The table sets chime_c2_1 at tt 1.80 V 25 C, with both inputs switching
together in 100 ps into 4 fF, beside the kit's sky130_fd_sc_hd__maj3_1 with
its output fed back to C on the same bench, and beside the row for the
10-transistor form in the option sweep of "chime-array architecture",
section "C-element and keeper". The fall delay follows both inputs falling,
the rise delay both rising, and the energy is the charge drawn from VPWR
over one rise and one fall, times VDD.

+------------------+------------------+------------------+------------------+----------------+
| Figure           | chime_c2_1,      | chime_c2_1,      | maj3_1,          | Plan's sweep   |
|                  | extracted        | schematic        | extracted        | row            |
+==================+==================+==================+==================+================+
| fall delay       | 323 ps           | 194 ps           | 381 ps           | 253 ps         |
+------------------+------------------+------------------+------------------+----------------+
| rise delay       | 209 ps           | 146 ps           | 201 ps           | 193 ps         |
+------------------+------------------+------------------+------------------+----------------+
| energy per cycle | 52.0 fJ          | 34.0 fJ          | 52.9 fJ          | 44 fJ          |
+------------------+------------------+------------------+------------------+----------------+
| area             | 8.45 um2         |                  | 10.01 um2        |                |
+------------------+------------------+------------------+------------------+----------------+

Runs, at commit c935a15: ``python3 bench/keeper_study.py chime_c2_1 --cycle``
for the extracted cell, the same with ``--netlist
cells/chime_c2_1/chime_c2_1.spice`` for the schematic, and ``make kit-maj3``,
which extracts maj3_1 from the kit's GDS in the same way.

- Against maj3_1, the extracted chime_c2_1 falls 15% sooner, rises 4% later,
  draws the same energy per cycle and takes 84% of the area.
- Against the plan's row, the extracted cell falls 70 ps later and draws
  8 fJ more. The plan's figures are schematics with estimated junction
  areas, and its reference row for maj3_1 (389 and 197 ps, 47 fJ) lies close
  to our extracted maj3_1, so the difference is our cell's. Part of it is
  the narrower stack, through which the fall charges the state node. In the
  schematic the fall was 168 ps with a 0.55 um stack and a 0.3 um keeper
  (the same command at commit 9eb7f83). The rest is the extracted junctions
  and wiring. Our schematic gives its devices no junction areas.

Extracted sweep
---------------

These windows come from ``make keeper-sweep`` at commit 6e8b57d, 763 decks
on the extracted cells as drawn. A window lists the keeper lengths in um at
which all 30 samples pass. The sweep ran from 0.15 um and went on past
0.5 um, up to 1.0 um, at each point that still passed, so a window that
reaches either end may reach further.

+-----------------+--------------+---------------+
| Point           | chime_c2_1   | chime_drreg_1 |
+=================+==============+===============+
| tt 1.60 V -40 C | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| tt 1.60 V 100 C | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| tt 1.95 V -40 C | 0.15 to 1.0  | 0.15 to 0.95  |
+-----------------+--------------+---------------+
| tt 1.95 V 100 C | 0.15 to 0.75 | 0.15 to 0.7   |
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
| ff 1.60 V -40 C | 0.15 to 1.0  | 0.15 to 0.95  |
+-----------------+--------------+---------------+
| ff 1.60 V 100 C | 0.15 to 0.65 | 0.15 to 0.75  |
+-----------------+--------------+---------------+
| ff 1.95 V -40 C | 0.15 to 0.6  | 0.15 to 0.55  |
+-----------------+--------------+---------------+
| ff 1.95 V 100 C | 0.15 to 0.35 | 0.15 to 0.5   |
+-----------------+--------------+---------------+
| ff 1.80 V 25 C  | 0.15 to 0.85 | 0.15 to 0.8   |
+-----------------+--------------+---------------+
| sf 1.60 V -40 C | 0.15 to 0.7  | 0.15 to 0.65  |
+-----------------+--------------+---------------+
| sf 1.60 V 100 C | 0.15 to 0.75 | 0.15 to 0.6   |
+-----------------+--------------+---------------+
| sf 1.95 V -40 C | 0.15 to 0.5  | 0.15 to 0.55  |
+-----------------+--------------+---------------+
| sf 1.95 V 100 C | 0.15 to 0.3  | 0.15 to 0.3   |
+-----------------+--------------+---------------+
| sf 1.80 V 25 C  | 0.15 to 0.45 | 0.15 to 0.3   |
+-----------------+--------------+---------------+
| fs 1.60 V -40 C | 0.15 to 1.0  | 0.2 to 1.0    |
+-----------------+--------------+---------------+
| fs 1.60 V 100 C | 0.2 to 1.0   | 0.2 to 1.0    |
+-----------------+--------------+---------------+
| fs 1.95 V -40 C | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| fs 1.95 V 100 C | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+
| fs 1.80 V 25 C  | 0.15 to 1.0  | 0.15 to 1.0   |
+-----------------+--------------+---------------+

- Every point passes from 0.2 to 0.3 um in both cells, so both take 0.25 um.
- The lower edge is the write with Y rising at fs 1.60 V. At 0.15 um five
  samples of chime_c2_1 fail at 100 C, and one sample of chime_drreg_1 at
  -40 C and seven at 100 C. At 0.2 um the slowest write up of chime_drreg_1
  at fs 1.60 V 100 C still takes 1.84 ns, against 0.58 ns at 0.25 um.
- The upper edge is the hold with Y low, where the keeper alone holds the
  state node high. At 0.35 um the worst dip at sf 1.95 V 100 C is 41.6% in
  chime_c2_1 and 50.0% in chime_drreg_1 (four samples), and 41.2% in
  chime_drreg_1 at sf 1.80 V 25 C. At 0.25 um the same holds dip 29.7% and
  32.9% at sf 1.95 V 100 C.
- The hold with Y high at fs 1.60 V 100 C dips 34.2% in chime_c2_1 and
  39.2% in chime_drreg_1 at every length, since the keeper is off in it.
- In this kit's combined library the section sf holds fast NMOS and slow
  PMOS models. A glitched NMOS then pulls hardest against the keeper, which
  is why sf sets the upper edge.

History
-------

The sizes were reached in three steps.

1. **Schematic sweep with a 0.55 um stack.** The table below is from the
   schematics as they stood with a 0.55 um stack. Its fs 1.60 V 100 C row
   already showed the hold with Y high failing at every keeper length.
2. **Extracted sweep with a 0.55 um stack.** On the layouts of commit
   9b5b710, extracted, ``python3 bench/keeper_study.py --sweep -j 5`` gave a
   window of 0.2 to 0.3 um at every point for chime_drreg_1 and at every
   point but fs 1.60 V 100 C for chime_c2_1, where no length passed and one
   sample dipped 43% in a hold with Y high. chime_drreg_1's worst dip at
   that point was 38.8%. The run took 110 minutes. Its output was not kept,
   so only these figures are left of it.
3. **A narrower stack.** With the extracted netlists of the same layouts
   edited so that the stack PMOS were 0.42 um wide, and the keepers at
   0.25 um, all 25 points passed with 30 samples in both cells, with a worst
   dip of 31.5% in chime_c2_1 and 32.0% in chime_drreg_1. Narrowing only the
   PMOS at the VPWR end gave 33% in chime_c2_1, and only the one at the
   state end 42.5%. The edited netlists were not kept. The schematics and
   the layouts were then redrawn with both stack PMOS at 0.42 um (commits
   cbf0617 and 6e8b57d). The redrawn layouts dip more than the edited
   netlists (34.2% and 39.2%), since their parasitics differ.

Schematic sweep, 0.55 um stack
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Cross-checks
------------

**Time step.** The decks let truncation error set the time step, up to
200 ps, with ``reltol=1e-4`` and ``trtol=1``. We ran the extracted
chime_c2_1 at tt 1.80 V 25 C again with a cap of 1 ps.

+----------------------------------------------------+-------------+-------------+
| Figure                                             | Deck's step | 1 ps cap    |
+====================================================+=============+=============+
| write up of sample 22, the slowest                 | 237.35 ps   | 237.27 ps   |
+----------------------------------------------------+-------------+-------------+
| write down of sample 8, the slowest                | 363.76 ps   | 364.17 ps   |
+----------------------------------------------------+-------------+-------------+
| largest difference over the 30 samples, write up   |             | 0.66 ps     |
+----------------------------------------------------+-------------+-------------+
| largest difference over the 30 samples, write down |             | 1.03 ps     |
+----------------------------------------------------+-------------+-------------+
| largest difference in any dip                      |             | 0.27% of    |
|                                                    |             | VDD         |
+----------------------------------------------------+-------------+-------------+

Runs: ``make keeper-study`` and ``python3 bench/keeper_study.py chime_c2_1
--point tt:1.8:25 --max-step 1p -j 1``, both at commit 6e8b57d.

**Hold figure against the keeper-cut run.** The hold bench reads 0.669% of
VDD at tt and 0.899% at ss on chime_c2_1 as drawn. The study's worst hold
figure over 30 samples at tt 1.80 V 25 C is 0.71%, so the two benches
agree. With the feedback cut by the fault keeper_cut, the hold bench reads
17.3% at tt and 8.6% at ss. The row fails at tt, so the fault is caught,
but at ss the cut cell stays under the limit of 10%, and the hold row at ss
alone would not catch a cut feedback. Run: ``signoff run
signoff/chime.toml --only spec,faults -v`` at commit c935a15.

**Cycle delays against the study.** The cycle bench's fall of 323 ps and
rise of 209 ps into 4 fF agree with the study's write delays at tt
1.80 V 25 C into four inverters, whose 30 samples write down in 305 to
364 ps (mean 332 ps) and up in 205 to 237 ps (mean 220 ps). Both benches
put the fall, with the state node charged through the PMOS stack, about
100 ps behind the rise.

**Energy against a hand estimate.** The nodes that charge from VPWR once
in a cycle are the state node (3.42 fF), Y (3.24 fF), pp (0.34 fF) and the
4 fF load. Their capacitances sum the extracted wiring, the junctions of
the extracted areas and perimeters with the kit's tt values at zero bias,
and the gate oxide of the devices they drive. The 11.0 fF give 35.7 fJ at
1.80 V, and the bench's 52.0 fJ is 1.46 times that. The estimate leaves out
the crowbar current while the 100 ps input edges pass through both stacks,
and the gates' overlap capacitance.

Spec benches
------------

The hold and write benches print the rows of the specification for the two
cells, on the extracted netlists, through ``signoff run signoff/chime.toml
--only spec,faults -v`` at commit c935a15. signoff runs the write bench's 30
samples at tt only, so the write rows have no ss figure.

+--------------------+----------+----------+----------+
| Figure             | Limit    | tt       | ss       |
+====================+==========+==========+==========+
| hold.c2_1_pct      | 10       | 0.669    | 0.899    |
+--------------------+----------+----------+----------+
| hold.drreg_1_pct   | 10       | 0.578    | 0.716    |
+--------------------+----------+----------+----------+
| write.c2_1_ns      | 2        | 0.263    |          |
+--------------------+----------+----------+----------+
| write.drreg_1_ns   | 2        | 0.261    |          |
+--------------------+----------+----------+----------+

The hold figures are far under their limit, as the study's are. The write
figures are the slowest of the 30 samples at tt, at sample 15 of chime_c2_1
and sample 2 of chime_drreg_1.

Run time
--------

+----------------------------------------------+--------------+--------------+----------------------------+
| Run                                          | Wall         | CPU          | Conditions                 |
+==============================================+==============+==============+============================+
| ``make keeper-study``, 50 decks              | 3 min 31 s   | 25 min 56 s  | ``-j 8`` on 8 cores,       |
|                                              |              |              | commit 6e8b57d             |
+----------------------------------------------+--------------+--------------+----------------------------+
| ``make keeper-sweep``, 763 decks             | 55 min 42 s  | 404 min      | ``-j 8`` on 8 cores,       |
|                                              |              |              | commit 6e8b57d             |
+----------------------------------------------+--------------+--------------+----------------------------+
| one chime_c2_1 deck with a 1 ps step cap     | 4 min 25 s   | 4 min 19 s   | one run beside the sweep   |
+----------------------------------------------+--------------+--------------+----------------------------+

In the check a chime_c2_1 deck took 9 to 16 s and a chime_drreg_1 deck 38
to 56 s, each including the model library's load. On a machine of two cores
the check would take about 13 minutes.
