Drawing on the template
=======================

Every cell is drawn on rows of 2.04 um and sites of 0.46 um, with VGND on
met1 along the lower edge and VPWR along the upper edge. The numbers live in
``tech/rules.tcl``. This note records how a cell is put together on them, and
the limits we met while drawing chime_c2_1 and chime_tap_1.

Rows and bands
--------------

+---------------------+-------------------+--------------------------------------------+
| Band                | y (um)            | Contents                                   |
+=====================+===================+============================================+
| VGND rail           | -0.24 to 0.24     | met1, with tabs to 0.295 over source mcons |
+---------------------+-------------------+--------------------------------------------+
| NMOS row            | 0.235 to 0.655    | one finger, W = 0.42                       |
+---------------------+-------------------+--------------------------------------------+
| Contact band        | 0.845 to 1.015    | gate licons and their li1 pads             |
+---------------------+-------------------+--------------------------------------------+
| PMOS row            | 1.255 to 1.805    | one finger, W up to 0.55, narrower devices |
|                     |                   | keep to the top edge                       |
+---------------------+-------------------+--------------------------------------------+
| VPWR rail           | 1.80 to 2.28      | met1, with tabs to 1.745                   |
+---------------------+-------------------+--------------------------------------------+

The nwell runs from y = 1.02 to the top edge and 0.19 um past both sides.
nsdm covers y 0 to 1.125 and psdm the rest, as Magic mask hints, and both
run 0.19 um past the rails, as in the kit's cells, so that every cell shows
nsdm along VGND and psdm along VPWR. areaid.standardc covers the cell.

Devices
-------

``layout::device`` places one gencell transistor with its diffusion on the
row, and ``layout::chain`` places a series chain whose neighbours overlap by
one contact, so that the contacted pitch is 0.44 um at L = 0.15. A device is
0.58 um plus L wide. Where devices of different widths share a diffusion,
the step in width must lie at least 0.25 um past the wider device's gate
(poly.7) and 0.075 um short of the narrower device's gate (poly.4). At the
contacted pitch these do not both fit, so the chain is opened by 0.035 um at
the step, and the shared contact keeps to the narrower band. Otherwise the
narrower device gets contacts of its own.

``layout::gate_strap`` joins a gate's NMOS and PMOS poly across the band.

Source columns
--------------

``layout::source_stub`` takes a source column to its rail. Its li1 ends
0.095 um from the rail's centre, the mcon sits at y 0.095 to 0.265 and a met1
tab encloses it. Drain strips start at y = 0.215, so a mirrored row's stub is
0.31 um away and its mcon 0.19 um away, at any offset along the row.

The contact band
----------------

The band holds a single li1 track between the NMOS strips (top at 0.675) and
the PMOS strips (bottom at 1.235). Everything that joins the two rows on li1,
and every gate contact, takes a piece of that track, so the order of gates
along the row decides what can be wired on li1.

- A gate contact is a 0.17 um licon, an li1 pad 0.33 um wide with 0.08 um
  on both sides in x, and a poly pad. The poly pad is 0.33 x 0.27 um where
  it can enclose the licon by 0.08 um in x, and 0.27 x 0.33 um otherwise.
- Two li1 pads need their centres 0.50 um apart and two poly pads 0.48 um.
  Two neighbouring gates at the contacted pitch of 0.44 um can both be
  contacted only if one of them has room to move its pad outward, over a
  source column at the end of a chain. Elsewhere the chain must be opened
  by 0.06 um or a neighbour contacted from another gate of its net.
- A drain strap that crosses the band next to a contacted gate must keep
  0.17 um from its pad. An li1 strap may instead step sideways over a long
  gate, such as a keeper's, where no strips lie.
- Source columns end at the rows and never enter the band, so the band is
  free above and below them.
- Poly pads keep 0.21 um from any other gate's poly, including the endcaps
  of a long keeper gate, which reach 0.13 um into the band.

Cross-coupled pairs, such as a C-element's output inverter and its feedback
gates, cannot be wired on the single track. In chime_c2_1 the output
inverter and the series stack share a chain, and the gated branch follows
past a 0.52 um gap on the state node. The keeper PMOS stands over the
branch's Y device and shares its gate, and the PMOS row is empty over the
rest of the branch. In the band the state node crosses on li, and A passes
under the crossing on a poly bar to a pad beyond it, so that only Y, B and
the state run need met1 there. Y's two strips are joined on met1 along the
cell edge. The gap, the openings at the branch pads and the opening at the
width step between the inverter's PMOS and the stack make the cell 9 sites
wide.

Pins
----

Pins are li1 shapes that reach at least one point at x = 0.23 + 0.46k on
one of the met1 tracks at y = 0.51, 0.85, 1.19 or 1.53. A pin may also carry
met1 of its own net. Internal met1 is written to the LEF as an obstruction.

Cell met2
---------

A cell whose netlist puts more nets across some gate column than the band
and the four met1 tracks carry takes the rest on horizontal met2. The spans
lie on two tracks only, and each span carries an inner net, never a pin.

+-------------+-----------+------------------------------------------------+
| Track       | y (um)    | Via1 lands on                                  |
+=============+===========+================================================+
| lower       | 0.51      | an mcon on an NMOS strip, or met1 at 0.51      |
+-------------+-----------+------------------------------------------------+
| upper       | 1.53      | an mcon on a PMOS strip, or met1 at 1.53       |
+-------------+-----------+------------------------------------------------+

``layout::met2_span`` draws a span 0.26 um high with a via1 at each of its
points, and ``layout::via1`` gives the cut M1M2_PR's enclosures turned
along the span, 0.085 um in x and 0.055 um in y on both metals. The span
refuses a y off the tracks and an end within 0.07 um of a side edge, so a
neighbour's met2 stays 0.14 um away in either flip. The via's met1 pad keeps
0.14 um from the rails but not from a rail tab, so a via1 never stands over
a source column.

Magic writes a pin's whole net into its PIN, so a span on an inner net lands
under OBS, and ``layout::write`` fails a cell whose LEF shows met2 in a PIN.
A span at 0.51 blocks the access points at 0.51 and 0.85 in its columns, and
one at 1.53 those at 1.19 and 1.53. A router's via1 on the other two tracks
clears the span by 0.14 um and leaves through the edge on the far side. A
column under spans on both tracks has no access point at all. Every signal
pin therefore keeps an access point outside the spans, or on a track that
the only span over it leaves free. ``tech/extra.drc`` checks met2
spacing and the side margin on every cell and every abutted pair.

Tap cell
--------

chime_tap_1 is two sites wide. Like every row cell it shows nsdm along VGND
and psdm along VPWR, 0.19 um on each side of the rail. The ptap's psdm lies
between those strips as a notch in the nsdm, ending 0.38 um below the
implant boundary, and nsdm fills the cell up to the psdm strip, so that no
two implant areas meet at a corner only, whatever lies beside or across a
rail. That leaves 0.305 um of height for the ptap, so its licon takes its
0.12 um tap enclosure along x, which needs the second site.

Logic cells hold no taps. The rule for placing chime_tap_1 is the kit's
latch-up rule, LU.2 and LU.3, which wants every N diffusion within 15 um of
a P tap and every P diffusion within 15 um of an N tap. It is not a fixed
tap pitch of 15 um. A tiler or a tapcell set-up then also keeps every gap
between two taps of a row at least as wide as the widest cell, or that cell
can never be placed. OpenROAD's tapcell takes the distance it is given as
the pitch in the first and last rows, so the block's set-up gives it a
pitch between those two bounds.

Mirrored rows
-------------

``make offsets`` places every drawn logic cell beside every other in a
mirrored row that shares VPWR above it or VGND below it, at every offset of
whole sites, with the partner as drawn and flipped about its vertical axis,
and a tap closing each row at both ends. It runs the kit's decks on the
array through ``signoff``. The taps of the two rows therefore also meet at
every offset.
