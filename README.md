# daelix-rectifier

daelix-rectifier is the RF power front end of a passive 915 MHz UHF tag die in SKY130. A class-C MOS voltage multiplier turns the antenna's power into a raw rail, a shunt limiter keeps that rail below 1.95 V, a series regulator makes the tag's 1.2 V rail at 3 uA, and a power-on reset releases the tag's logic once that rail is valid. With the RF off, a wafer tester forces the raw rail, unlocks test mode through a serial sequence on two pins, reads the raw rail, the regulated rail or ground on a probe pad and switches a 3 uA test load.

## 1. Block diagram

```
 antenna -- rf --[multiplier]--+-- vraw --+-----------+-------------+
                               |          |           |             |
                          20 pF storage [limiter]  [bias]--[regulator]-- vreg -- tag logic, 3 uA
                                                      |      vfb | vtap
 vref 0.6 V, vref_ok ---------------------------------+----------[por]-- por_n
 test_clk, test_data --[testmode]--sel, load_en--[testif]-- probe
```

## 2. Cells

The leaf cells are xschem schematics in cells/, joined by hand-written SPICE in spice/.

| Cell | Ports | Circuit |
|---|---|---|
| multiplier | rf vraw vss | two-stage Dickson of diode-connected nfet_03v3_nvt (7/0.9 um lower, 16/0.9 um upper), 1 pF cap_mim_m3_1 pumps, chosen by `make sizing`, drawn in layout/multiplier.tcl |
| limiter | vraw vss | one pfet_01v8_lvt diode into a res_high_po pull-down, two bias-free inverters on vraw with a 1 pF MIM hold, and a 50/0.15 um nfet_01v8 shunt mirrored from the second inverter, drawn in layout/limiter.tcl |
| bias | vraw ib_ota ib_por ib_load vss | beta-multiplier current reference with start-up |
| regulator | vraw vreg vref ib vfb vtap vss | five-transistor OTA, pfet_01v8 pass device whose gate defaults on, 9.8 pF Miller capacitor with slew boosts, fixed res_high_po divider, a sink on vreg opened by a rising raw rail and starved by an LVT cascode while vreg is low |
| por | vraw vreg vtap vref vref_ok ib por_h por_n vss | comparator whose hysteresis comes from a second input device switched in by its output |
| testif | vraw vreg sel0 sel1 load_en por_h ib_load probe test_clk test_data vss | level shifters, transmission gates for vraw and vss, a two-stage buffer on vraw that reads vreg, a switched 3 uA load set by a res_high_po with bias current fed into its middle, pin pull-downs |
| testmode | test_clk test_data por_n sel[1:0] load_en | SystemVerilog controller, 29 flip-flops |

The top cell `frontend` has the ports rf, vss, vraw, vreg, vref, vref_ok, por_n, test_clk, test_data, probe, sel0, sel1 and load_en. The input vref_ok is the bandgap's ready flag; the reset stays asserted until it is high.

## 3. Layout

The multiplier and the limiter are drawn by one Magic Tcl script each (layout/multiplier.tcl, layout/limiter.tcl) with the kit's own device generators and explicit wires. `make all` draws them into build/layout/, and signoff/multiplier.toml and signoff/limiter.toml check each block alone with the kit's KLayout deck, Magic's full rules, LVS and capacitance-only extraction. signoff/frontend.toml names both layouts, so every whole-circuit row simulates their extracted netlists, while the other cells stay schematics with estimated wire loads.

The multiplier's two stages are drawn by one procedure, so that each carries the same wiring. Each pump capacitor has its bottom plate on the 8 um wide rf line and each storage capacitor its bottom plate on vss, and every native device sits in its own p+ ring. The limiter's sense diode and its mirror share one column in one n-well, the 10-finger shunt has its own guard ring, and the vraw and vss straps are 24 um of metal for the tester's 20 mA. The shunt's 0.32 um metal2 fingers carry about 4 mA each at a forced 1.95 V, which is above the usual rating of that metal, and sign-off does not check current density.

The pictures below were written by layout/snapshot.py (`make layout`) from the GDS of the scripts.

![multiplier layout](doc/multiplier_layout.png)

![limiter layout](doc/limiter_layout.png)

## 4. Results

The tables below give each row of the three configurations from `.ci/run` on a clean clone of commit dd83abe (`signoff run` on signoff/frontend.toml, verdict SIGNOFF OPEN, and on signoff/limiter.toml and signoff/multiplier.toml, both SIGNOFF PASS). They were written by `python3 -m daelix.results` from that run's report. Each corner's figure is its worst condition, such as the worse of vdd 1.3 and 1.95 V, and mismatch rows give the 3-sigma figure nearer the limit. The worst margin is the worst corner's distance to the nearer bound, as a share of the window for two-sided rows and of the bound for one-sided rows. Figures marked extracted core come from whole-circuit benches that simulate the extracted multiplier and limiter with the other cells as schematics with estimated wire loads, extracted marks benches of a drawn block alone, schematic marks benches without a drawn block, and RTL marks the controller's bench in Icarus. Rows marked open stand in signoff/pending with their reasons and best figures, as do the model, the OpenROAD flow of the controller, the planted fault on the model and the datasheet, which are not built yet. Three planted faults are built (a reversed shift in the controller, a reversed hysteresis switch in the reset comparator and a missing contact in the limiter's layout), and all three were caught in that run.

| Row | tt | ss_cold | ff_hot | Limit | Netlist | Worst margin | Status |
|---|---|---|---|---|---|---|---|
| vreg_typical (V) | 1.191 |  |  | 1.14 to 1.26 | extracted core | 43% | pass |
| vreg (V) | 1.191 | 1.192 | 1.185 | 1.14 to 1.26 | extracted core | 38% | pass |
| por_released (V) | 1.191 | 1.192 | 1.185 | at least 1 | extracted core | 19% | pass |
| vraw_limit (V) | 1.565 | 1.783 | 1.320 | at most 1.95 | extracted core | 9% | pass |
| efficiency (%) | 21.12 |  |  | at least 3 | extracted core | 604% | pass |
| sensitivity (dBm) | -17.91 |  |  | at most -10 | extracted core | 79% | not judged (stretch) |
| por_release (V) | 1.048 | 1.055 | 1.043 | 1 to 1.1 | schematic | 43% | pass |
| por_hysteresis (mV) | 69.76 | 65.69 | 78.64 | at least 40 | schematic | 64% | pass |
| por_release_mismatch (V), 3 sigma of 30 | 1.078 |  |  | 1 to 1.1 | schematic | 22% | pass |
| por_hysteresis_mismatch (mV), 3 sigma of 30 | 64.31 |  |  | at least 40 | schematic | 61% | pass |
| quiescent (uA) | 1.467 |  |  | at most 1.5 | schematic | 2% | pass |
| vreg_mismatch (V), 3 sigma of 30 | 1.153 |  |  | 1.14 to 1.26 | schematic | 11% | pass |
| regulator_stability (deg) | 94.98 | 95.30 | 87.07 | at least 45 | schematic | 93% | pass |
| limiter_stability (deg) | 50.69 | 55.81 | 47.10 | at least 45 | extracted | 5% | pass |
| startup_regulator (V) | 1.191 | 1.190 | 1.185 | 1.14 to 1.26 | schematic | 38% | pass |
| startup_reset (V) | 1.191 | 1.190 | 1.185 | at least 1 | schematic | 19% | pass |
| probe_accuracy (mV) | 1.479 | 2.104 | 1.184 | at most 15 | extracted core | 86% | pass |
| model_agreement | | | | at most 5 | | | open |
| startup_rail | | | | at most 10 | | | open |
| startup_release | | | | at most 10 | | | open |
| logic_bench | 0 |  |  | at most 0 | RTL | n/a | pass |
| logic_reset | 0 |  |  | at most 0 | RTL | n/a | pass |
| logic_setup_slack | | | | at least 0 | | | open |
| logic_hold_slack | | | | at least 0 | | | open |
| logic_route | | | | at most 0 | | | open |
| device_stress (V) | 2.770 | 2.950 | 2.572 | at most 3.6 | extracted core | 18% | pass |
| rf_peak (V) | 1.835 | 1.751 | 1.984 | at most 3.6 | extracted core | 45% | pass |
| clamp_low_current (V) | 1.553 | 1.772 | 1.306 | at least 1.27 | extracted | 3% | pass |
| clamp_high_current (V) | 1.559 | 1.777 | 1.315 | at most 1.85 | extracted | 4% | pass |
| clamp_low_mismatch (V), 3 sigma of 30 | 1.532 |  |  | at least 1.27 | extracted | 21% | pass |
| clamp_high_mismatch (V), 3 sigma of 30 | 1.583 |  |  | at most 1.85 | extracted | 14% | pass |
| limiter_tester_current (mA) | 13.42 | 12.23 | 14.66 | at most 20 | extracted | 27% | pass |
| limstep_peak (V) | 1.901 | 2.074 | 1.686 | at most 1.95 | extracted | -6% | open |
| por_reassertion (V) | 0.9784 | 0.9895 | 0.9639 | at least 0.9 | schematic | 7% | pass |
| reset_while_low (V) | 0.0037 | 0.0036 | 0.0010 | at most 0.1 | schematic | 96% | pass |
| reset_reference_late (V) | 0.0028 | 0.0017 | 0.0025 | at most 0.1 | schematic | 97% | pass |
| vreg_overshoot (V) | 1.210 | 1.194 | 1.219 | at most 1.26 | schematic | 3% | pass |
| test_load_on (uA) | 3.100 | 2.897 | 3.089 | 2.85 to 3.15 | extracted core | 16% | pass |
| test_load_mismatch (uA), 3 sigma of 30 | 3.600 |  |  | 2.85 to 3.15 | schematic | -150% | open |
| test_load_off (nA) | 0.0000 | 0.0000 | 0.6772 | at most 10 | extracted core | 93% | pass |
| probe_vreg_low (V) | 1.176 | 1.174 | 1.174 | at least 1.14 | extracted core | 3% | pass |
| probe_vreg_high (V) | 1.194 | 1.194 | 1.188 | at most 1.26 | extracted core | 5% | pass |
| probe_vreg_err (mV) | 1.939 | 1.473 | 2.251 | at most 15 | extracted core | 85% | pass |
| probe_reset (V) | 1.176 | 1.174 | 1.174 | at least 1 | extracted core | 17% | pass |
| vraw_step_limit (V) | 2.165 | 2.379 | 1.319 | at most 1.95 | extracted core | -22% | open |
| step_device_stress (V) | 3.419 | 3.588 | 2.572 | at most 3.6 | extracted core | 0% | pass |
| linestep_high (V) | 1.241 | 1.223 | 1.255 | at most 1.26 | schematic | 0% | pass |
| linestep_low (V) | 1.140 | 1.140 | 1.141 | at least 1.14 | schematic | 0% | pass |
| vreg_light_load (V) | 1.243 | 1.241 | 1.244 | at most 1.26 | schematic | 1% | pass |
| vreg_step_on (V) | 1.130 | 1.134 | 1.128 | at least 1.14 | schematic | -1% | open |
| vreg_step_off (V) | 1.252 | 1.247 | 1.245 | at most 1.26 | schematic | 1% | pass |
| reset_through_step (V) | 1.130 | 1.134 | 1.128 | at least 1 | schematic | 13% | pass |
| onset_vreg_high (V) | 1.258 | 1.257 | 1.211 | at most 1.26 | extracted core | 0% | pass |
| onset_vreg_low (V) | 1.140 | 1.140 | 1.140 | at least 1.14 | extracted core | 0% | pass |
| return_loss (dB) | 48.05 |  |  | at least 10 | extracted core | 380% | not judged (stretch) |

The efficiency bench of that run found the threshold at -18.01 dBm available in one trial and confirmed -17.91 dBm, where the extracted core showed 48.1 dB of return loss against the bench antenna, and it took 226 s of CPU. The linestep and onset rows show 0% margin because their figures sit within a few millivolts of the limit (onset_vreg_low is read from the moment vreg first reaches 1.14 V, so it starts at its bound). The whole run took 15.4 minutes of wall time on 8 cores.

The drawn blocks' own configurations gave the following rows on their extracted netlists.

| Row | tt | ss_cold | ff_hot | Limit | Netlist | Worst margin | Status |
|---|---|---|---|---|---|---|---|
| vraw_typical (V) | 3.384 |  |  | at least 1.2 | extracted | 182% | pass |
| vraw_corners (V) | 3.384 | 3.974 | 2.215 | at least 1.2 | extracted | 85% | not judged (stretch) |

| Row | tt | ss_cold | ff_hot | Limit | Netlist | Worst margin | Status |
|---|---|---|---|---|---|---|---|
| clamp_extracted (V) | 1.559 | 1.777 | 1.315 | at most 1.85 | extracted | 4% | pass |


## 5. Crossings

Each block's shortest bench and the whole-circuit rf bench were run once, outside CI, at seven corners that cross the specification's ranges (`make crossings`, corners in benches/crossings.toml), on the circuits of commit c6d46e7. doc/crossings.rst holds every run with its figure and command, and was written from those runs by daelix/crossings.py. In the rf bench vreg read 1.182 to 1.192 V, with the reset released, at all six crossings where it ran. The misses are listed in signoff/pending under keys that start with crossing: the limiter's phase margin at fs_cold and ss_low_rc, its clamp window at the two passive crossings, the power step and the load step as at the locked corners, and the test load, whose resistor and bias spreads cancel only when process and passives move together.

## 6. Use

The project needs the `signoff` command of this machine, which judges every row of the configurations in signoff/. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Set up and run the whole check (netlists, logic image, layouts, pytest, then `signoff run` on every configuration in signoff/):

    .ci/run

Run the tests alone with `make test`. `make layout` draws the multiplier and the limiter, runs their own configurations (DRC, LVS, extraction and the block's row on the extracted netlist) and writes the two layout pictures. Other targets are `make sizing N=1..5 IDC=3u VDC=1.2`, `make match`, `make typ`, `make corners`, `make mc` and `make crossings`. `make match` is run by hand after a change to the multiplier or the limiter. It extracts both, alternates a threshold power search with a conjugate match of the bench antenna at the typical corner, and rewrites benches/antenna.spice, which is committed.

## 7. Whole-circuit run time

One RF microsecond of the whole circuit with the extracted core costs about 53 CPU seconds at -6 dBm and 87 CPU seconds at +10 dBm. The figures come from `signoff sim signoff/frontend.toml rf --corner ss_cold` (8 us of RF, 421 s of user time) and `signoff sim signoff/frontend.toml overdrive --corner ss_cold` (2 us from RF onset at +10 dBm, 173 s) on commit 58261fb, with a 27.3 ps maximum step, reltol 1e-3, one thread and the controller in d_cosim. The schematic core of the first circuit took about 55 s at tt. The efficiency search, the longest serial run, took 226 s of CPU in the run of section 4, well under the 30 minutes that signoff allows one run.
