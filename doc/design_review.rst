Design review
=============

This table follows every finding made against the plan, from the design
review, the drawn probe after it, a second reading of the plan, our own
drawing of the first cells, the review of the cell met2 change with its
cold-write probe, and the review of the C-element redesign. A finding is closed only when the test or run
that covers it exists and passes in CI. Severities are those given when the
finding was made.

Findings of the design review
-----------------------------

+----+--------------------------------------+----------+----------------------------------------+-------------------------------+--------+
| #  | Failing case                         | Severity | Fix                                    | Covered by                    | Status |
+====+======================================+==========+========================================+===============================+========+
| 1  | The hold bench glitched the input    | high     | Glitch the input that agrees with Y by | spec rows hold_*, fault       | open   |
|    | that only reinforces the held state, |          | 40% of VDD for 1 ns and judge the      | keeper_cut                    |        |
|    | and judged Y alone, so a cut keeper  |          | larger of Y's excursion and the state  |                               |        |
|    | and a floating state node both       |          | node's distance from its rail 5 ns     |                               |        |
|    | passed.                              |          | later.                                 |                               |        |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+--------+
| 2  | The macro had no reset, so an input  | high     | RST input, ACKO = NOR(AOP, RST) from   | spec row mul_start            | open   |
|    | bank at spacer with ACKO high held   |          | chime_nor2_1.                          |                               |        |
|    | 0.69 V on both rails.                |          |                                        |                               |        |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+--------+
| 3  | Locked figures had no bench printing | high     | Every locked figure has a bench, and   | ``signoff run --only spec``   | open   |
|    | them, and a checker that exits on a  |          | mul_check.py prints every count and    | on the first macro build,     |        |
|    | wrong product turns a fault into a   |          | fails only on a missing or garbled     | checker tests                 |        |
|    | crash.                               |          | file.                                  |                               |        |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+--------+
| 4  | Rail violations counted port rails   | medium   | Count every dual-rail net of the macro | checker test that must report | open   |
|    | only, which read 0 for any array.    |          | by its schematic name.                 | 2                             |        |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+--------+
| 5  | The keeper's hold window closes at   | medium   | Keeper study at tt, ss, ff, sf and fs, | ``make keeper-study`` in CI   | closed |
|    | fs 1.60 V 100 C with the keeper at   |          | 1.60 V and 1.95 V at -40 C and 100 C   | for the drawn cells,          |        |
|    | L = 2.0.                             |          | and 1.80 V 25 C, 30 samples each, on   | doc/keeper_study.rst          |        |
|    |                                      |          | the extracted cells. The gated-branch  |                               |        |
|    |                                      |          | form replaces the long keeper NMOS.    |                               |        |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+--------+
| 6  | The implant boundary lay 0.005 um    | medium   | Boundary at y = 1.125. tech/extra.drc  | tests/test_extra_drc.py       | closed |
|    | from the gate contacts, against      |          | checks licon.9 on every cell and every | (0.105 um fails, 0.110 um     |        |
|    | licon.9's 0.11 um, and no deck codes |          | abutted pair.                          | passes), ``make extra-drc``   |        |
|    | licon.9.                             |          |                                        | in CI                         |        |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+--------+
| 7  | The mul bench would take 39 minutes  | high     | No step cap, KLU, four chunks per      | rusage of the first macro run | open   |
|    | at tt and 58 at ss in one run.       |          | corner, mul_quick for the rails-swap   | in doc/results.rst            |        |
|    |                                      |          | fault.                                 |                               |        |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+--------+
| 8  | The keeper lengths that writing      | high     | Goals from drawn widths at the needed  | signoff goals on drawn cells; | closed |
|    | needs break the area goals.          |          | lengths. In the gated-branch form the  | the misses have rows of their |        |
|    |                                      |          | keeper PMOS of 0.25 um stands over a   | own in signoff/pending        |        |
|    |                                      |          | gated-branch device, in room that the  |                               |        |
|    |                                      |          | band's pads already take.              |                               |        |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+--------+
| 9  | A macro reverse share of 0.8 is out  | high     | Bound the array's share at 0.6 and     | spec row                      | open   |
|    | of reach, since the C-elements reset |          | report the macro's latencies.          | mul_array_reverse_share       |        |
|    | on their slower edge.                |          |                                        |                               |        |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+--------+
| 10 | The CI table under-counted           | medium   | Recomputed table, large cells split by | timed fa_dr_1 job at ss, CI   | open   |
|    | characterisation and the small       |          | arc, 2-core overrun written down.      | time on 2 cores               |        |
|    | benches.                             |          |                                        |                               |        |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+--------+

Findings of the drawn probe
---------------------------

+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| #  | Failing case                         | Severity | Fix                                    | Covered by                    | Status            |
+====+======================================+==========+========================================+===============================+===================+
| 11 | A continuous li1 rail sits 0.13 um   | high     | No li1 rail. Each source column runs   | signoff drc and abutment      | closed for the    |
|    | from the drain strips, against       |          | its own stub to an mcon on the met1    |                               | drawn cells       |
|    | li.3's 0.17 um.                      |          | rail.                                  |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 12 | One gencell device with both side    | medium   | Goals from the same width formula as   | signoff goals on drawn cells  | open              |
|    | margins needs 1.0 um, so the         |          | the C-elements.                        |                               |                   |
|    | smallest logic cells cannot meet 2   |          |                                        |                               |                   |
|    | sites.                               |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 13 | The generator's own PMOS nwell sits  | high     | ``dev_sub_type {}`` on every PMOS, the | signoff drc                   | closed for the    |
|    | 0.29 um from the NMOS diffusion.     |          | template's band is the only nwell.     |                               | drawn cells       |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 14 | A gate contact pad with its li1      | medium   | li1 pad 0.33 x 0.17 with the enclosure | signoff drc                   | closed for the    |
|    | enclosure along y breaks li.3 and    |          | along x, licon at y 0.845 to 1.015.    |                               | drawn cells       |
|    | licon.9.                             |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+

Cases from the second reading of the plan
-----------------------------------------

+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| #  | Failing case                         | Severity | Fix                                    | Covered by                    | Status            |
+====+======================================+==========+========================================+===============================+===================+
| 15 | ACKO can rise while a late operand   | high     | ACKO also waits for the input bank's   | late-J and late-K spacer      | open, macro not   |
|    | bit is still at data. Every partial  |          | V outputs, joined in a C-element tree  | cases in the mul bench        | built             |
|    | product holds a J rail, so the array |          | and combined with AOP ahead of         |                               |                   |
|    | clears on J alone, and a K register  |          | chime_nor2_1.                          |                               |                   |
|    | bit then holds its old 1 with EN     |          |                                        |                               |                   |
|    | high and takes the next 0 on the     |          |                                        |                               |                   |
|    | other rail.                          |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 16 | A source mcon centred on the rail    | high     | Source mcon at y 0.095 to 0.265 under  | signoff drc and abutment,     | closed for the    |
|    | puts li1 0.13 um from a drain strip  |          | a met1 tab to 0.295, li1 ending at     | ``make offsets`` at every     | drawn cells       |
|    | of the mirrored row, and one moved   |          | 0.095, mirrored at VPWR.               | site offset                   |                   |
|    | off the rail under the rail's own    |          |                                        |                               |                   |
|    | met1 leaves facing mcons 0.08 um     |          |                                        |                               |                   |
|    | apart.                               |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+

Findings from drawing the first cells
-------------------------------------

+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| #  | Failing case                         | Severity | Fix                                    | Covered by                    | Status            |
+====+======================================+==========+========================================+===============================+===================+
| 17 | Two neighbouring gates at the        | high     | Poly pad 0.27 wide and 0.33 tall where | signoff drc on chime_c2_1     | closed for the    |
|    | contacted pitch of 0.44 um cannot    |          | the enclosure along x is short, the    |                               | drawn cells       |
|    | both carry a 0.33 um poly pad        |          | outer gate's pad moved over its source |                               |                   |
|    | (poly.2) nor two li1 pads (li.3) in  |          | column, and a drain strap kept out of  |                               |                   |
|    | the single contact band.             |          | the band next to a contacted gate.     |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 18 | The output inverter and the keeper   | high     | The keeper gate reaches Y on met1, and | signoff lvs on chime_c2_1,    | closed for        |
|    | of a C-element are cross-coupled,    |          | Y's NMOS and PMOS strips are joined by | fault finger_width            | chime_c2_1        |
|    | and the band holds one li1 track, so |          | a met1 strap that is also Y's pin.     |                               |                   |
|    | both gate connections cannot be made |          |                                        |                               |                   |
|    | on li1.                              |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 19 | A tap cell with psdm in its lower    | high     | The ptap's psdm is a notch ending      | signoff drc and abutment      | closed            |
|    | half and nsdm in its upper half      |          | 0.38 um below the boundary, and nsdm   |                               |                   |
|    | meets each logic cell's bands at a   |          | fills the cell up to its psdm strip    |                               |                   |
|    | corner only (nsdm.1, nsdm.2, psdm.1, |          | along VPWR (row 24).                   |                               |                   |
|    | psdm.2).                             |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 20 | A nwell that ends at the cell edge   | medium   | The nwell runs 0.19 um past both side  | signoff drc                   | closed for the    |
|    | encloses a PMOS 0.135 um from that   |          | edges.                                 |                               | drawn cells       |
|    | edge by 0.135 um, against 0.18 um,   |          |                                        |                               |                   |
|    | wherever the cell ends a row.        |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 21 | A narrow PMOS sharing a contact with | medium   | The width step lies 0.25 um or more    | signoff drc and abutment on   | closed for the    |
|    | a 0.55 um neighbour puts that        |          | past the wide device's gate and        | both cells                    | drawn cells       |
|    | neighbour's diffusion beside its     |          | 0.075 um or more short of the narrow   |                               |                   |
|    | gate (poly.4).                       |          | one's. chime_c2_1 opens its rail       |                               |                   |
|    |                                      |          | column by 0.035 um for it, and         |                               |                   |
|    |                                      |          | chime_drreg_1 places it at the end of  |                               |                   |
|    |                                      |          | V1P's diffusion.                       |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 22 | The keeper NMOS of chime_c2_1 at     | medium   | Keep L = 1.5 um and 8 sites until the  | ``make keeper-study`` in CI   | closed, form      |
|    | L = 1.5 um writes at every corner    |          | keeper study with 30 mismatch samples  |                               | replaced          |
|    | without mismatch, but at sf 1.80 V   |          | decides. The study then replaced the   |                               |                   |
|    | 25 C the PMOS stack stalls between   |          | form, and the C-elements take the      |                               |                   |
|    | 1.30 and 1.35 um, so only 0.15 to    |          | gated branch with a keeper PMOS of     |                               |                   |
|    | 0.2 um is left for mismatch.         |          | 0.25 um.                               |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 23 | In chime_drreg_1 the enable net has  | medium   | Two chain breaks, one EN contact for   | signoff goals                 | open, 23 sites    |
|    | three NMOS and PMOS devices, so the  |          | all three EN gates, and the NOR2       |                               | against 18        |
|    | NMOS row needs a chain break, and    |          | opened for its contacts.               |                               |                   |
|    | every one-break order puts five nets |          |                                        |                               |                   |
|    | across the band beside the D and EN  |          |                                        |                               |                   |
|    | pads, more than met1 can carry       |          |                                        |                               |                   |
|    | between the rails.                   |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 24 | Two taps in neighbouring rows one    | high     | Every cell shows nsdm along VGND and   | signoff abutment, ``make      | closed            |
|    | site apart meet at a corner of their |          | psdm along VPWR, 0.19 um past the      | offsets``                     |                   |
|    | implant areas (nsdm.1, nsdm.2,       |          | rail, and chime_tap_1 becomes two      |                               |                   |
|    | psdm.1, psdm.2), and signoff's       |          | sites, since its ptap then has         |                               |                   |
|    | abutment array placed them so once   |          | 0.305 um of height and takes its licon |                               |                   |
|    | chime_ppg_dr_1 joined the library.   |          | enclosure along x.                     |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 25 | chime_fa_dr_1 cannot be wired in the | high     | The plan now allows horizontal met2 on | tests/test_extra_drc.py,      | open, see row 36  |
|    | template. The four operands each     |          | at most two tracks inside such a cell. | tests/test_offsets.py,        |                   |
|    | drive three gates spread over the J  |          | The template carries it: the tracks at | layout/route_search.py and    |                   |
|    | gates and the six inner nets fan out |          | 0.51 and 1.53 in tech/rules.tcl,       | its test; the cell's drawn    |                   |
|    | to the output gates, so every gate   |          | layout::via1 and layout::met2_span, a  | checks once drawn             |                   |
|    | order searched has six nets across   |          | build that fails on met2 in a PIN, and |                               |                   |
|    | some column, against one li1 track   |          | met2 in tech/extra.drc and ``make      |                               |                   |
|    | in the band and four met1 tracks     |          | offsets``.                             |                               |                   |
|    | between the rail tabs. Five chain    |          |                                        |                               |                   |
|    | breaks and ten contact openings also |          |                                        |                               |                   |
|    | put its width at 36 sites against    |          |                                        |                               |                   |
|    | 34.                                  |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 26 | chime_ppg_dr_1's inputs each drive   | medium   | Four chain breaks, the B0 and B1 gate  | signoff goals                 | open, 16 sites    |
|    | gates of both rails, and no gate     |          | pairs joined by poly bars across       |                               | against 11        |
|    | order puts two gates of one input    |          | breaks, and two chains opened so that  |                               |                   |
|    | side by side, so all nine gates need |          | pads clear the risers and reach pin    |                               |                   |
|    | pads at 0.50 um. A route search      |          | access points.                         |                               |                   |
|    | found no order with two or fewer     |          |                                        |                               |                   |
|    | breaks that routes on li1 and met1.  |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+

Findings of the cold-write probe and the C-element redesign review
------------------------------------------------------------------

The first row comes from the cold-write probe of the review of the cell met2
change, and the others from the review of the C-element redesign.

+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| #  | Failing case                         | Severity | Fix                                    | Covered by                    | Status            |
+====+======================================+==========+========================================+===============================+===================+
| 27 | The extracted chime_c2_1 with a      | high     | The keeper study covers the 25 points  | ``make keeper-study`` in CI,  | closed for the    |
|    | 1.5 um keeper NMOS could not be      |          | with 30 samples, and the C-elements    | spec rows write_c2_1 and      | drawn cells       |
|    | written cold at tt 1.80 V -40 C and  |          | take the gated-branch form.            | write_drreg_1                 |                   |
|    | sf 1.60 V 25 C (state node stopped   |          |                                        |                               |                   |
|    | at 0.59 V and 0.52 V, Y stayed       |          |                                        |                               |                   |
|    | high), and the plan's ten study      |          |                                        |                               |                   |
|    | points would have passed it.         |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 28 | The keeper PMOS's hold window closes | high     | Size the keeper from hold at sf 1.95 V | ``make keeper-study`` in CI,  | closed for the    |
|    | at sf 1.95 V 100 C, and the figure   |          | 100 C with mismatch and both input     | with the dip bound;           | drawn cells       |
|    | read 5 ns after the glitch stays     |          | orders, and bound the worst state-node | tests/test_keeper_study.py on |                   |
|    | small while the state node dips past |          | dip at 40% of VDD.                     | samples just past each limit; |                   |
|    | half of VDD.                         |          |                                        | the extracted sweep's upper   |                   |
|    |                                      |          |                                        | edge, 0.3 um at sf 1.95 V     |                   |
|    |                                      |          |                                        | 100 C                         |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 29 | chime_c3_1's three-high NMOS stack   | medium   | Every drawn C-element cell is in the   | the keeper study and spec row | open, cell not    |
|    | cannot write against a short keeper  |          | study with its own keeper size.        | write_c3_1 once chime_c3_1 is | drawn             |
|    | PMOS at ss 1.60 V 100 C.             |          |                                        | drawn (signoff/pending)       |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 30 | With only the keeper PMOS cut, the   | medium   | keeper_cut disconnects Y from the      | fault keeper_cut through      | closed            |
|    | hold figure at ss passed in one      |          | keeper PMOS and the gated branch's Y   | spec:hold_c2_1, caught at tt  |                   |
|    | input order, and Y drives two        |          | device and ties each gate off.         | with 17.3%; at ss the cut     |                   |
|    | feedback gates in the new form.      |          |                                        | cell reads 8.6%, under the    |                   |
|    |                                      |          |                                        | limit                         |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 31 | A gated-branch EN device shared by   | medium   | Share only the series-stack EN device. | tests/test_drreg_sequence.py, | closed            |
|    | both rails of chime_drreg_1 lets D0  |          | Each gated branch keeps its own D and  | on the schematic and on the   |                   |
|    | hold Q1 high after EN falls, and LVS |          | EN devices.                            | shared-branch case in         |                   |
|    | cannot see it, since the schematic   |          |                                        | tests/cases                   |                   |
|    | would carry the same sharing.        |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+

Findings of the review of the cell met2 change
----------------------------------------------

These come from the review of the cell met2 change and of ACKO waiting for
the input bank.

+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| #  | Failing case                         | Severity | Fix                                    | Covered by                    | Status            |
+====+======================================+==========+========================================+===============================+===================+
| 32 | A pin under chime_fa_dr_1's met2     | medium   | Every signal pin keeps an access point | tests/test_pin_access.py,     | open, routed      |
|    | span passed the pin-access test but  |          | where a via1 clears all cell met2 by   | which reads the LEF with      | block not built   |
|    | could not take a via1. A span        |          | 0.14 um and met2 can leave vertically  | KLayout, with the review's    |                   |
|    | centred at y = 0.93 with its via     |          | to the cell edge. The spans lie on the | case as a case that must find |                   |
|    | pads covers 0.80 to 1.06, so a       |          | tracks at 0.51 and 1.53.               | no access point; the routed   |                   |
|    | router's M1M2_PR on the 0.85 track   |          |                                        | block (signoff/pending)       |                   |
|    | overlaps it and one on 1.19 sits     |          |                                        |                               |                   |
|    | 0.03 to 0.06 um from it.             |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 33 | With ACKO waiting for AIN, a late-K  | medium   | Reverse latency from the last operand  | checker tests with a late     | open, macro not   |
|    | phase releases ACKO about 6.2 ns     |          | rail. Forward, reverse and cycle       | phase and the mul bench       | built             |
|    | after the first rail falls at tt, so |          | figures over ordinary phases, and late | (signoff/pending)             |                   |
|    | reverse latency from the first rail  |          | phases with a figure late_release_ns   |                               |                   |
|    | and a fixed phase time report a      |          | of their own and a spacer long enough  |                               |                   |
|    | working macro as failing.            |          | to complete.                           |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 34 | With taps every 15 um and no tap in  | low      | The tap rule is LU.2 and LU.3, every   | signoff drc on the routed     | open, block and   |
|    | a logic cell, the two-site taps      |          | diffusion within 15 um of a tap        | block and on the macro        | macro not built   |
|    | either side of chime_fa_dr_1 lie     |          | contact, and no tap gap is narrower    | (signoff/pending)             |                   |
|    | more than 15 um apart, so a tiler or |          | than the widest cell. doc/template.rst |                               |                   |
|    | tapcell set-up at 15 um cannot place |          | states it.                             |                               |                   |
|    | the adder.                           |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| 35 | The locked macro goal of 950 um2     | low      | No easing. The estimate stands in the  | signoff goals on the macro    | open, macro not   |
|    | leaves about 22 um2 at the locked    |          | macro's goal row in signoff/pending,   | (signoff/pending)             | built             |
|    | cell goals, and at the widths then   |          | and cell area is worked down where it  |                               |                   |
|    | drawn (drreg_1 20 sites, ppg_dr_1    |          | pays most, drreg_1 first, which        |                               |                   |
|    | 16, fa_dr_1 36 or more) the macro    |          | appears 16 times.                      |                               |                   |
|    | comes to about 1,050 um2.            |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+

Findings from drawing chime_fa_dr_1
-----------------------------------

+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
| #  | Failing case                         | Severity | Fix                                    | Covered by                    | Status            |
+====+======================================+==========+========================================+===============================+===================+
| 36 | With the two met2 tracks,            | high     | Open. Split the adder into an operand  | the track study and the       | open, change of   |
|    | chime_fa_dr_1 still cannot keep an   |          | cell and an output cell, which share   | 44-site drawing, neither kept | plan needed       |
|    | access point on every input pin. A   |          | only j1_n to j4_n, or give this cell   | in the project; the cell's    |                   |
|    | pad's riser cuts the tracks between  |          | another pin-access rule. Either is a   | drawn checks and spec row     |                   |
|    | the band and its net's track, so     |          | change of plan.                        | early_fa once drawn           |                   |
|    | only T1, T3, T4 and the two met2     |          |                                        | (signoff/pending)             |                   |
|    | tracks pass a chain break. With J1   |          |                                        |                               |                   |
|    | and J2 as four-gate chains no order  |          |                                        |                               |                   |
|    | places the four inputs, and with     |          |                                        |                               |                   |
|    | them split into two-gate halves the  |          |                                        |                               |                   |
|    | inner nets take both met2 tracks     |          |                                        |                               |                   |
|    | over the A0 and B0 pads. A track     |          |                                        |                               |                   |
|    | study over 720 gate orders of the    |          |                                        |                               |                   |
|    | operand section, with 64 flips each, |          |                                        |                               |                   |
|    | found no order in which every input  |          |                                        |                               |                   |
|    | keeps a pad under at most one span.  |          |                                        |                               |                   |
|    | A drawing that placed all 56 devices |          |                                        |                               |                   |
|    | and 28 gate pads at 44 sites, DRC    |          |                                        |                               |                   |
|    | clean, could not wire the long nets. |          |                                        |                               |                   |
|    | The route search, which counts nets  |          |                                        |                               |                   |
|    | across each gate only, missed both   |          |                                        |                               |                   |
|    | effects.                             |          |                                        |                               |                   |
+----+--------------------------------------+----------+----------------------------------------+-------------------------------+-------------------+
