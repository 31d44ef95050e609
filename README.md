# chime-array

chime-array is a self-timed standard-cell library for the SkyWater SKY130 process, drawn on a dense template of 2.04 um rows and 0.46 um sites, and a dual-rail 4x4 array multiplier macro tiled from it. The cells are Muller C-elements, dual-rail registers, partial product generators and early-output adders for four-phase return-to-zero handshaking, with a few plain gates, a tap and a filler.

Every cell is drawn from Magic Tcl. The transistors come from the kit's device generators, and our procedures add the gate contacts, li1 and met1 wiring, rails, wells, implants, pins and the LEF abstract. The numbers of the template are kept once, in `tech/rules.tcl`.

## Status

| Cell | Sites | Drawn and signed off in drc, abutment, lvs, pex, lef, original | Liberty and Verilog, signed off in logic, liberty, arcs |
|---|---|---|---|
| chime_c2_1 | 9 | yes, over its area goal of 8 sites | yes, tt and ss |
| chime_drreg_1 | 23 | yes, over its area goal of 18 sites | not yet |
| chime_ppg_dr_1 | 16 | yes, over its area goal of 11 sites | yes, tt and ss |
| chime_tap_1 | 2 | yes | not yet |

Everything else of the library is listed, with its reason, in `signoff/pending`.

## Tools

The library needs these tools on PATH, all of which come with the project's machine image:

- Magic 8.3 with the sky130A kit under `$PDK_ROOT` (layout, GDS, LEF and extraction)
- Netgen (LVS, called by `signoff`)
- KLayout with its Python module (the kit's rule deck and our own, `tech/extra.drc`)
- ngspice (benches)
- Python 3 with pytest
- `signoff`, the project's sign-off command

`signoff run signoff/chime.toml` judges the whole library against the specification in `signoff/chime.limits.toml`, which is a locked copy and is never edited here. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and such a library is not released.

## Set-up and use

On a fresh machine, the main job (every cell rebuilt into `build/`) is

    bash .ci/setup && make

and the tests, everything that CI runs, are

    bash .ci/setup && make check

| Target | What it does |
|---|---|
| `make cells` | rebuilds the GDS and LEF of every cell into `build/` |
| `make lef` | copies the built LEF next to each cell's source, for committing |
| `make test` | runs the pytest suite under `tests/` |
| `make extra-drc` | runs `tech/extra.drc` on every cell and every abutted pair |
| `make signoff` | runs `signoff run signoff/chime.toml` |
| `make offsets` | runs the kit's decks on mirrored rows of every logic cell pair at every site offset, sharing either rail, with the partner as drawn and flipped |
| `make keeper-study` | extracts chime_c2_1 and chime_drreg_1 and runs write and hold at 25 corner points with 30 mismatch samples |
| `make keeper-sweep` | the same over keeper lengths from 0.15 um, printing the window at each point (not part of `make check`) |
| `make kit-maj3` | extracts the kit's maj3_1 and measures it with its output fed back on chime_c2_1's cycle bench (not part of `make check`) |
| `make liberty` | extracts the characterised cells and writes their Liberty at both corners and their Verilog into `build/` |
| `make views` | copies the built Liberty to `lib/` and the Verilog next to each cell's source, for committing |
| `make check` | `test`, `extra-drc`, `offsets`, `keeper-study`, `liberty` and `signoff`, then the pending list |

## Layout

| Path | Contents |
|---|---|
| `tech/rules.tcl` | the template's numbers |
| `tech/extra.drc` | KLayout rules that the kit's decks do not code |
| `tech/chime_site.lef` | the site |
| `layout/` | Magic procedures for devices, wiring, the cell frame and pins, and the build driver |
| `cells/NAME/` | the layout Tcl, the hand-written schematic, pins and function, and the generated LEF and Verilog |
| `char/` | the characteriser, which writes Liberty and Verilog from the extracted netlists |
| `lib/` | the generated Liberty, one file per corner of the specification |
| `bench/` | ngspice benches, run by `signoff` on the extracted netlists, and the keeper study |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the review table |
| `tests/` | pytest tests, their cases and the planted faults |
