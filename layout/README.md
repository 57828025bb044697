# Layout scripts

Each drawn block is one Magic Tcl script, run with the kit's magicrc, that writes its GDS under build/layout/ (`make layout`, or the GDS rule that `make all` calls). The multiplier's script sets its floorplan in microns, makes each device cell once with `magic::gencell_makecell`, places it by its origin with `getcell CELL child 0 0 parent Xum Yum` (the offsets from that origin to the strips, gate rows and ring columns are named at the top), and draws every wire with a `rect` helper (`box values` then `paint`) and a `via` helper that paints the cut with both metals around it. A `stage` procedure draws one stage, its own output line included, so both stages carry the same wiring. Ports are labelled on metal in the top cell after the stages.

The generator calls that work are `sky130::sky130_fd_pr__nfet_03v3_nvt` with `w` per finger (7 nf 1, and 8 nf 2 for the 16 um device), `l 0.9 guard 1 botc 0 viagl 100 viagr 100`, and `sky130::sky130_fd_pr__cap_mim_m3_1` with `w 22 l 22`. The device's guard ring is locali with metal1 only on the sides that `viagl`/`viagr` ask for, so metal1 may cross its top and bottom. With `botc 0` the bottom gate contacts are gone and metal1 can join the sources below the fingers, but the diffusion then sits 0.31 um below the cell's origin. The drain and source strips are 0.23 um wide, so each via1 landing widens them to 0.32 um. The capacitor's met3 bottom plate is 23.86 x 22.4 um, with a via3 and met4 column of the bottom plate on its right edge, and its met4 top plate covers the capm.

KLayout's deck and Magic's full rules were clean at the first run. Wires inside a device keep the generator's own spacings (0.16 um from a gate contact row to the strips), and the others keep at least 0.3 um between shapes of one layer, no stacked vias (each via2 and via3 is offset, with one metal3 pad over both) and at least 1 um between a via stack's metal3 and a capacitor plate. The traps met were in LVS: two metal3 pads that did not touch left the capacitors' top plates open, and a metal3 bridge drawn at the stage boundary rather than across the plates' gap left the second pump capacitor off rf. `signoff extract` names such nets by position and layer, which finds them at once.

Magic exits with 0 after a Tcl error, so the Makefile deletes the GDS before the run and fails when none is written. The kit's generator prints a warning about `snap` and "Box tool must be present", both harmless. `layout/snapshot.py` writes the PNG of a cell with KLayout (`-rd gds=... -rd cell=... -rd png=...`) and shows only the drawing layers.

The limiter's script keeps every device size in one table at its top and computes the strip, gate row and ring offsets from those sizes with the generator's spacings (strips at l/2 + 0.145 um for one finger, a finger pitch of l + 0.29 um and at least 0.48 um, ring columns 0.57 um outside the outer strip). The diode MD and the mirror MP1 are stacked in one column whose n-wells touch, with one extra n-well rectangle over both. The shunt MSH has ten fingers in one p+ ring, with every strip widened to 0.32 um under a via1 column: the source strips rise on metal2 fingers into the vss strap below and the drain strips into the vraw strap above. Each strap is two layers of 12 um (metal1 and metal2 for vss, metal2 and metal3 for vraw), since 20 mA at about 1 mA per um needs 20 um of metal. The fingers themselves are not sized for it: at the tester's 1.95 V each 0.32 um metal2 finger carries about 4 mA over its 5 um length, and electromigration is not checked by the sign-off. The pull-down RS is 40 straight segments of 50 um in one ring, joined at alternate ends by metal1, and LVS merges them into the schematic's 2000 um device; Magic extracts them as res_high_po_0p35, which the match accepts. Two traps were met in DRC: a gate contact pad left unwired is under the metal1 minimum area, and a wide metal1 sheet on the resistor's ring row broke Magic's spacing rule of large metal1 beside the last segment's pad.
