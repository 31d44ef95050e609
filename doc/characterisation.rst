Characterisation of chime_c2_1
==============================

chime_c2_1 is the two-input C-element of the array. Its NMOS network pulls
the state node down, a two-high PMOS stack pulls it up, a keeper PMOS gated
by Y holds it high, and an output inverter drives Y from it. char/ turns the
extracted netlist into two Liberty views, ``lib/chime_tt_025C_1v80.lib`` at
tt 1.80 V 25 C and ``lib/chime_ss_100C_1v60.lib`` at ss 1.60 V 100 C, and a
Verilog model. signoff's logic, liberty and arcs checks pass on both views,
and were not rerun for this note.
This note says how the views are made, checks them against hand
calculations, and sets them beside the kit's cells that do the same job.

How the views are made
----------------------

One job is one cell at one corner. It runs in its own folder under
``build/char/``, on a copy of the netlist that ``signoff extract`` writes,
as two ngspice runs with one thread each: an operating point for leakage,
then one transient per grid point. ``-j`` sets how many jobs run at once.

- **Grid.** The kit's index for maj3_1: 7 input slews from 0.01 to 1.5 ns
  and 7 loads from 0.0005 to 0.1557 pF, on a lumped capacitor at Y.
- **Thresholds.** Delay runs from the input's 50% to the output's 50%, and
  slew is the 20% to 80% time, written unscaled. The input is a straight
  ramp whose 20% to 80% time is the index slew, so its full length is the
  slew over 0.6.
- **Arcs and side states.** A to Y rises with B high and falls with B low,
  and the same for B. These are the only states in which the edge reaches Y,
  so each arc has one side state, written as its ``when``. Each transient
  steps through the other input rising, the related pin rising, the other
  input falling and the related pin falling, 20 ns apart, with a 20 ps
  largest time step.
- **Pin capacitance.** The charge drawn by one input's source while it
  switches and the other input holds, divided by VDD, at the fastest slew
  and the lightest load. Rise and fall are kept apart, and ``capacitance``
  is their mean.
- **Internal power.** The charge drawn from VPWR over the 20 ns of the
  output edge times VDD, less the leakage over that time. On the rising edge
  the load's C VDD squared is taken off as well, so the table holds the
  cell's own energy. An input's scalar energy is taken the same way from the
  edges on which it switches alone.
- **Leakage.** One operating point over a copy of the cell per state, with
  the held output set by ``.nodeset``, and the power summed over every
  source. The library lists three states and gives their mean as
  ``cell_leakage_power``.

+-----------------------------------------------------+---------------------------------------------+
| Command                                             | Result                                      |
+=====================================================+=============================================+
| ``make liberty``                                    | extracts the cell and writes ``build/lib/`` |
|                                                     | and ``build/verilog/``                      |
+-----------------------------------------------------+---------------------------------------------+
| ``make views``                                      | the same, then copies the views to ``lib/`` |
|                                                     | and ``cells/chime_c2_1/``                   |
+-----------------------------------------------------+---------------------------------------------+
| ``python3 -m char -j 2 --corner tt chime_c2_1``     | one corner only                             |
+-----------------------------------------------------+---------------------------------------------+
| ``python3 -m char.kit_compare``                     | the comparison with the kit below           |
+-----------------------------------------------------+---------------------------------------------+

Time per corner
~~~~~~~~~~~~~~~

``make liberty CHAR_JOBS=2`` at commit b43f5fc, from a clean ``build/``, on
this machine (8 CPUs, ngspice-45), ran both corners side by side. The job
times come from the times at which each job wrote its decks and logs.

+--------+------------------+--------------+-------+
| Corner | Leakage          | Grid         | Job   |
+========+==================+==============+=======+
| tt     | 6.7 s            | 45.8 s       | 52 s  |
+--------+------------------+--------------+-------+
| ss     | 6.4 s            | 42.1 s       | 48 s  |
+--------+------------------+--------------+-------+

char/ reported 53 s for both jobs, and the whole target took 55 s of wall
time, including the layout and the extraction. The libraries it wrote are
identical to those in ``lib/``.

Cross-checks
------------

Both checks were made at each corner from the extracted netlist and the
Liberty that ``make liberty CHAR_JOBS=2`` wrote at commit b43f5fc, the
model parameters that ngspice reports for the devices, and drain currents
from small operating-point decks. Each deck holds single devices or the
two-high stack, with the gate and drain on fixed sources, in the model
section of the corner and at its temperature. The tt deck for the falling
arc is below, and the others differ only in the devices. Each deck was run
with ``ngspice -b`` beside the ``.spiceinit`` that char/ writes, which sets
one thread, and the decks are not kept. Capacitances use the
zero-bias junction values and the drawn gate length.

::

    * drain currents of nfet_01v8 and the pfet_01v8 stack at tt 1.8 V 25 C
    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
    .temp 25
    vdd vdd 0 1.8
    vhalf half 0 0.9
    xnfull vdd vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
    xnhigh half vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
    xnlow vdd half 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
    xshigh half 0 mid1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
    xshigh2 mid1 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
    xslow 0 half mid2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
    xslow2 mid2 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
    .control
    op
    print @m.xnfull.msky130_fd_pr__nfet_01v8[id] @m.xnhigh.msky130_fd_pr__nfet_01v8[id]
    print @m.xnlow.msky130_fd_pr__nfet_01v8[id]
    print @m.xshigh.msky130_fd_pr__pfet_01v8[id] @m.xslow.msky130_fd_pr__pfet_01v8[id]
    showmod m.xnfull.msky130_fd_pr__nfet_01v8 : toxe cgso cjs cjsws
    .endc
    .end

Model figures
~~~~~~~~~~~~~

+---------------------------------------+-------------+-------------+
| Figure                                | tt          | ss          |
+=======================================+=============+=============+
| Cox, nfet_01v8 (toxe 4.148 nm)        | 8.33 fF/um2 | 8.33 fF/um2 |
+---------------------------------------+-------------+-------------+
| Cox, pfet_01v8 (toxe 4.23 nm)         | 8.16 fF/um2 | 8.16 fF/um2 |
+---------------------------------------+-------------+-------------+
| Overlap cgso = cgdo, nfet_01v8        | 0.245 fF/um | 0.236 fF/um |
+---------------------------------------+-------------+-------------+
| Overlap cgso = cgdo, pfet_01v8        | 0.052 fF/um | 0.051 fF/um |
+---------------------------------------+-------------+-------------+
| Junction cjs, cjsws, nfet_01v8        | 1.35 fF/um2,| 1.55 fF/um2,|
|                                       | 0.037 fF/um | 0.042 fF/um |
+---------------------------------------+-------------+-------------+
| Junction cjs, cjsws, pfet_01v8        | 0.74 fF/um2,| 0.79 fF/um2,|
|                                       | 0.099 fF/um | 0.105 fF/um |
+---------------------------------------+-------------+-------------+

The currents are for 0.42/0.15 um devices, or 0.55/0.15 um for the output
PMOS. "Full" is the gate at VDD and the drain at VDD, "high" the gate at
VDD and the drain at VDD/2, and "low" the gate at VDD/2 and the drain at
VDD. In the stack the lower device is fully on, as B is in the arc.

+------------------------------------+----------+----------+----------+
| Device (uA)                        | Corner   | Full     | High,    |
|                                    |          |          | low      |
+====================================+==========+==========+==========+
| nfet_01v8, output NMOS             | tt       | 185.4    | 164.6,   |
|                                    |          |          | 18.5     |
+------------------------------------+----------+----------+----------+
|                                    | ss       | 99.6     | 87.3,    |
|                                    |          |          | 4.3      |
+------------------------------------+----------+----------+----------+
| pfet_01v8 two-high stack, pull-up  | tt       | 34.5     | 30.0,    |
|                                    |          |          | 3.8      |
+------------------------------------+----------+----------+----------+
|                                    | ss       | 21.4     | 18.9,    |
|                                    |          |          | 2.3      |
+------------------------------------+----------+----------+----------+
| pfet_01v8 0.55 um, output PMOS     | tt       | 100.4    | 79.5     |
+------------------------------------+----------+----------+----------+
|                                    | ss       | 64.6     | 52.4     |
+------------------------------------+----------+----------+----------+

Delay of A to Y falling
~~~~~~~~~~~~~~~~~~~~~~~

Y falls from A only with B low: the arc with ``when`` !B. With B high, A
falling leaves Y high. The check is at the centre of the grid, slew 122 ps
and load 8.82 fF.

With A falling, the stack raises the state node, and the output NMOS then
pulls Y down. The gated branch to the state node turns off as A falls, and
the keeper is off while Y is high. Each stage takes C VDD/2 over its
effective current, the mean of the "high" and "low" currents. That mean
allows for the gate still moving while the output swings. With the currents
at full gate drive instead, the sum comes out at half the table, which is
the error the check is there to catch.

The state node carries the drains of the A devices in the stack and in the
series pair, the sources of the keeper and of the Y device of the gated
branch (0.1701 um2 and 1.23 um each), the gates of the output inverter, the
overlap of all of these, and the extracted C lines that end on it. Y
carries the output drains, the gates of the keeper and of the Y device, their
overlap, its C lines and the load.

+--------------------------+-----------+-----------+
| Capacitance (fF)         | tt        | ss        |
+==========================+===========+===========+
| state: junctions         | 1.046     | 1.158     |
+--------------------------+-----------+-----------+
| state: gates             | 1.198     | 1.198     |
+--------------------------+-----------+-----------+
| state: overlap           | 0.513     | 0.495     |
+--------------------------+-----------+-----------+
| state: C lines           | 1.184     | 1.184     |
+--------------------------+-----------+-----------+
| state: total             | 3.94      | 4.04      |
+--------------------------+-----------+-----------+
| Y: junctions             | 0.502     | 0.551     |
+--------------------------+-----------+-----------+
| Y: gates                 | 1.382     | 1.382     |
+--------------------------+-----------+-----------+
| Y: overlap               | 0.382     | 0.368     |
+--------------------------+-----------+-----------+
| Y: C lines               | 1.359     | 1.359     |
+--------------------------+-----------+-----------+
| Y: total with the load   | 12.45     | 12.48     |
+--------------------------+-----------+-----------+

+-----------------------------------+-------------+-------------+
| Figure                            | tt          | ss          |
+===================================+=============+=============+
| Stack, effective current          | 16.9 uA     | 10.6 uA     |
+-----------------------------------+-------------+-------------+
| Stage 1, state node to VDD/2      | 210 ps      | 305 ps      |
+-----------------------------------+-------------+-------------+
| Output NMOS, effective current    | 91.5 uA     | 45.8 uA     |
+-----------------------------------+-------------+-------------+
| Stage 2, Y to VDD/2               | 122 ps      | 218 ps      |
+-----------------------------------+-------------+-------------+
| Hand calculation                  | 332 ps      | 523 ps      |
+-----------------------------------+-------------+-------------+
| Liberty, ``cell_fall``            | 360 ps      | 544 ps      |
+-----------------------------------+-------------+-------------+
| Liberty over hand                 | 1.08        | 1.04        |
+-----------------------------------+-------------+-------------+

At this point ``cell_rise`` is 283 ps at tt and 456 ps at ss, within 25% of
``cell_fall``, so this check alone would not see the two tables swapped.
The edge is checked at the heavy end of the grid, where Y is slow beside
the state node and the output device works at full gate drive. There the
delay grows with the load by VDD/2 over the mean of the "full" and "high"
currents of the output device, NMOS for the fall and PMOS for the rise. The
table's slope is taken between the two heaviest loads at the centre slew.

+----------------------------+-------------+-------------+-------------+-------------+
| Slope (ns/pF)              | tt, fall    | tt, rise    | ss, fall    | ss, rise    |
+============================+=============+=============+=============+=============+
| Hand calculation           | 5.14        | 10.01       | 8.56        | 13.68       |
+----------------------------+-------------+-------------+-------------+-------------+
| Liberty                    | 5.15        | 11.08       | 8.57        | 16.15       |
+----------------------------+-------------+-------------+-------------+-------------+
| Liberty over hand          | 1.00        | 1.11        | 1.00        | 1.18        |
+----------------------------+-------------+-------------+-------------+-------------+

A swapped edge would show as ratios near 2 and 0.5.

Pin capacitance
~~~~~~~~~~~~~~~

Each input drives two 0.42/0.15 um NMOS gates and one 0.42/0.15 um PMOS
gate: A the A devices of the series pair, the gated branch and the stack,
and B the same for B. Cox W L summed gives 1.563 fF on each pin. The
overlap adds cgso and cgdo times W for each gate, from the model, 0.456 fF
at tt and 0.439 fF at ss. The extracted C lines that end on A come to
1.106 fF and on B to 1.461 fF.

+--------+--------+---------+----------------+---------------------+-----------------+
| Pin    | Corner | Liberty | Gates and      | Liberty over gates  | Liberty over    |
|        |        | (fF)    | overlap (fF)   | and overlap         | all, with C     |
|        |        |         |                |                     | lines           |
+========+========+=========+================+=====================+=================+
| A      | tt     | 2.288   | 2.019          | 1.13                | 0.73            |
+--------+--------+---------+----------------+---------------------+-----------------+
| B      | tt     | 2.902   | 2.019          | 1.44                | 0.83            |
+--------+--------+---------+----------------+---------------------+-----------------+
| A      | ss     | 2.247   | 2.003          | 1.12                | 0.72            |
+--------+--------+---------+----------------+---------------------+-----------------+
| B      | ss     | 2.848   | 2.003          | 1.42                | 0.82            |
+--------+--------+---------+----------------+---------------------+-----------------+

Both pins lie between the gates with their overlap and the sum with every C
line, which is where they belong. The C lines go to nets that hold still
while the pin switches, but a gate shows its full Cox W L only in
inversion, and for part of the swing each device is off. B carries 0.36 fF
more wiring than A, and its table is 0.61 fF larger.

Against the kit
---------------

The kit has no C-element, so we compare with two ways of building one from
its cells. Both come from the kit's own Liberty,
``sky130_fd_sc_hd__tt_025C_1v80.lib`` and, for ss, the file for exactly
1.60 V 100 C, ``sky130_fd_sc_hd__ss_100C_1v60.lib``. Both use the same
thresholds as ours. ``python3 -m char.kit_compare`` at commit 5436e3f reads both sides
with a strict reader that refuses a table of the wrong size or a point
outside its grid, and prints the figures below and two more points.

- **maj3_1 with X fed back to C** (10.01 um2). Our A and B go to its A and
  B. The load on X is ours plus C's pin capacitance. Delay, slew and energy
  come from the A arcs at that load.
- **a222oi_1 driving inv_1, with the inverter's Y fed back** (13.76 um2).
  Our A goes to A1 and B1, our B to A2 and C1, and Y to B2 and C2. Y rises
  through A1, which with A2 opens the first branch of the a222oi_1, and
  falls through B1, which closes the last open branch. The delay is the
  a222oi_1 arc into inv_1's pin capacitance, plus the inv_1 arc with the
  a222oi_1 output slew as its input slew and our load plus B2 and C2 as its
  load. The slew is the inv_1 output slew.
- **Energy.** Our figure is the ``rise_power`` plus the ``fall_power`` of
  the A arcs, one cycle with the load's C VDD squared taken off. The kit
  splits the load energy between its two tables in its own way, but their
  sum also leaves it out. To that sum we add what is inside our cell but in
  the kit's load or on its inputs: C VDD squared for each fed-back or inner
  net and the input energy of the pins on them. For a222oi_1 with inv_1 the
  two arcs' tables are added.
- **Pin capacitance** is A's ``capacitance``, and for a222oi_1 the sum over
  A1 and B1. **Leakage** is ``cell_leakage_power``, summed for a222oi_1 and
  inv_1.

Ratios are ours over the kit's. The points are on our grid, and the kit's
tables are interpolated where their load includes the fed-back pins.

At tt 1.80 V 25 C:

+------------------------+--------+-------------+-----------------------+
| Figure                 | Ours   | Over maj3_1 | Over a222oi_1 + inv_1 |
+========================+========+=============+=======================+
| Area (um2)             | 8.45   | 0.84        | 0.61                  |
+------------------------+--------+-------------+-----------------------+
| Pin A capacitance (fF) | 2.29   | 0.83        | 0.52                  |
+------------------------+--------+-------------+-----------------------+
| Leakage (nW)           | 0.0846 | 40.5        | 10.9                  |
+------------------------+--------+-------------+-----------------------+

+---------------------------+-------------------------+--------------------------+---------------------------+
| Figure                    | Slew 23 ps, load 1.3 fF | Slew 122 ps, load 8.8 fF | Slew 651 ps, load 59.8 fF |
+===========================+=========================+==========================+===========================+
| Delay, Y rising           | 154 ps                  | 283 ps                   | 1068 ps                   |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over maj3_1               | 1.02                    | 1.21                     | 1.57                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over a222oi_1 + inv_1     | 1.06                    | 1.26                     | 1.62                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| Delay, Y falling          | 270 ps                  | 360 ps                   | 835 ps                    |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over maj3_1               | 0.79                    | 0.84                     | 1.00                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over a222oi_1 + inv_1     | 0.81                    | 0.88                     | 1.05                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| Slew, Y rising            | 81 ps                   | 190 ps                   | 959 ps                    |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over maj3_1               | 1.25                    | 1.43                     | 1.56                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over a222oi_1 + inv_1     | 1.32                    | 1.59                     | 1.80                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| Slew, Y falling           | 66 ps                   | 116 ps                   | 444 ps                    |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over maj3_1               | 0.94                    | 1.09                     | 1.42                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over a222oi_1 + inv_1     | 0.99                    | 1.21                     | 1.50                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| Internal energy per cycle | 37.7 fJ                 | 41.3 fJ                  | 70.2 fJ                   |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over maj3_1               | 1.01                    | 1.08                     | 1.82                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over a222oi_1 + inv_1     | 0.69                    | 0.77                     | 1.32                      |
+---------------------------+-------------------------+--------------------------+---------------------------+

At ss 1.60 V 100 C:

+------------------------+-------+-------------+-----------------------+
| Figure                 | Ours  | Over maj3_1 | Over a222oi_1 + inv_1 |
+========================+=======+=============+=======================+
| Area (um2)             | 8.45  | 0.84        | 0.61                  |
+------------------------+-------+-------------+-----------------------+
| Pin A capacitance (fF) | 2.25  | 0.85        | 0.50                  |
+------------------------+-------+-------------+-----------------------+
| Leakage (nW)           | 0.656 | 0.18        | 0.098                 |
+------------------------+-------+-------------+-----------------------+

+---------------------------+-------------------------+--------------------------+---------------------------+
| Figure                    | Slew 23 ps, load 1.3 fF | Slew 122 ps, load 8.8 fF | Slew 651 ps, load 59.8 fF |
+===========================+=========================+==========================+===========================+
| Delay, Y rising           | 278 ps                  | 456 ps                   | 1578 ps                   |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over maj3_1               | 0.96                    | 1.10                     | 1.37                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over a222oi_1 + inv_1     | 1.04                    | 1.23                     | 1.53                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| Delay, Y falling          | 419 ps                  | 544 ps                   | 1201 ps                   |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over maj3_1               | 0.56                    | 0.61                     | 0.79                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over a222oi_1 + inv_1     | 0.68                    | 0.76                     | 0.96                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| Slew, Y rising            | 120 ps                  | 269 ps                   | 1316 ps                   |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over maj3_1               | 1.10                    | 1.25                     | 1.35                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over a222oi_1 + inv_1     | 1.23                    | 1.47                     | 1.66                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| Slew, Y falling           | 103 ps                  | 186 ps                   | 743 ps                    |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over maj3_1               | 0.65                    | 0.80                     | 1.19                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over a222oi_1 + inv_1     | 0.93                    | 1.16                     | 1.32                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| Internal energy per cycle | 32.4 fJ                 | 35.5 fJ                  | 58.5 fJ                   |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over maj3_1               | 1.12                    | 1.19                     | 1.94                      |
+---------------------------+-------------------------+--------------------------+---------------------------+
| over a222oi_1 + inv_1     | 0.73                    | 0.81                     | 1.36                      |
+---------------------------+-------------------------+--------------------------+---------------------------+

- chime_c2_1 is the smallest of the three and has the lightest inputs.
- Y falls sooner than in either kit build, except at tt with the heaviest
  loads, where it is up to 10% later (23 ps into 59.8 fF, against a222oi_1
  with inv_1). Y rises later, except at ss at the
  lightest point against maj3_1. The output PMOS of 0.55 um is the weak
  side. At 651 ps into 59.8 fF the rise takes up to 1.6 times the kit's
  delay, and its slew up to 1.8 times.
- The energy per cycle matches maj3_1 at fast slews and light loads and is
  below a222oi_1 with inv_1 there. It grows with the slew and the load, to
  about twice maj3_1's and 1.3 times a222oi_1 with inv_1 at 651 ps into
  59.8 fF. We have not broken this growth down.
- The kit's PMOS are pfet_01v8_hvt and ours pfet_01v8, so our leakage is
  higher by one to two orders of magnitude. At tt the measured factor is
  40.5 over maj3_1 and 10.9 over a222oi_1 with inv_1. At ss 100 C our
  leakage is below the kit's. The kit's ss figure for maj3_1 is about 1760
  times its tt figure, where ours grows 7.8 times from tt to ss. We have
  not found the reason, and the ss leakage comparison should not be relied
  on until we have.
- Our library lists three of the four leakage states. The state with A high
  and B low is measured but not written, and ``cell_leakage_power`` is the
  mean of the other three. This lies in char/ and is left for a separate
  change.
