# Layout scripts

Each drawn block is one Magic Tcl script, run with the kit's magicrc, that writes its GDS under build/layout/ (`make layout`, or the GDS rule that `make all` calls). The multiplier's script sets its floorplan in microns, makes each device cell once with `magic::gencell_makecell`, places it by its origin with `getcell CELL child 0 0 parent Xum Yum` (the offsets from that origin to the strips, gate rows and ring columns are named at the top), and draws every wire with a `rect` helper (`box values` then `paint`) and a `via` helper that paints the cut with both metals around it. A `stage` procedure draws one stage, its own output line included, so both stages carry the same wiring. Ports are labelled on metal in the top cell after the stages.

The generator calls that work are `sky130::sky130_fd_pr__nfet_03v3_nvt` with `w` per finger (7 nf 1, and 8 nf 2 for the 16 um device), `l 0.9 guard 1 botc 0 viagl 100 viagr 100`, and `sky130::sky130_fd_pr__cap_mim_m3_1` with `w 22 l 22`. The device's guard ring is locali with metal1 only on the sides that `viagl`/`viagr` ask for, so metal1 may cross its top and bottom. With `botc 0` the bottom gate contacts are gone and metal1 can join the sources below the fingers, but the diffusion then sits 0.31 um below the cell's origin. The drain and source strips are 0.23 um wide, so each via1 landing widens them to 0.32 um. The capacitor's met3 bottom plate is 23.86 x 22.4 um, with a via3 and met4 column of the bottom plate on its right edge, and its met4 top plate covers the capm.

KLayout's deck and Magic's full rules were clean at the first run. Wires inside a device keep the generator's own spacings (0.16 um from a gate contact row to the strips), and the others keep at least 0.3 um between shapes of one layer, no stacked vias (each via2 and via3 is offset, with one metal3 pad over both) and at least 1 um between a via stack's metal3 and a capacitor plate. The traps met were in LVS: two metal3 pads that did not touch left the capacitors' top plates open, and a metal3 bridge drawn at the stage boundary rather than across the plates' gap left the second pump capacitor off rf. `signoff extract` names such nets by position and layer, which finds them at once.

Magic exits with 0 after a Tcl error, so the Makefile deletes the GDS before the run and fails when none is written. The kit's generator prints a warning about `snap` and "Box tool must be present", both harmless. `layout/snapshot.py` writes the PNG of a cell with KLayout (`-rd gds=... -rd cell=... -rd png=...`) and shows only the drawing layers.
