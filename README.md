# daelix-rectifier

daelix-rectifier is the RF power front end of a passive 915 MHz UHF tag die in SKY130. A class-C MOS voltage multiplier turns the antenna's power into a raw rail, a shunt limiter keeps that rail below 1.95 V, a series regulator makes the tag's 1.2 V rail at 3 uA, and a power-on reset releases the tag's logic once that rail is valid. With the RF off, a wafer tester forces the raw rail, unlocks test mode through a serial sequence on two pins, reads the raw rail, the regulated rail or ground on a probe pad and switches a 3 uA test load.

The datasheet is [doc/datasheet.md](doc/datasheet.md). It is written by `make datasheet` from the last sign-off run and the model's sweeps.

## 1. Block diagram

```
 antenna -- rf --[multiplier]--+-- vraw --+-----------+-------------+
                               |          |           |             |
                   120 pF storage [limiter]  [bias]--[regulator]-- vreg -- tag logic, 3 uA
                                                      |      vfb | vtap
 vref 0.6 V, vref_ok ---------------------------------+----------[por]-- por_n
 test_clk, test_data --[testmode]--sel, load_en--[testif]-- probe
```

## 2. Cells

The leaf cells are xschem schematics in cells/, joined by hand-written SPICE in spice/.

| Cell | Ports | Circuit |
|---|---|---|
| multiplier | rf vraw vss | two-stage Dickson of diode-connected nfet_03v3_nvt (7/0.9 um lower, 16/0.9 um upper), 1 pF cap_mim_m3_1 pumps, chosen by `make sizing`, drawn in layout/multiplier.tcl |
| limiter | vraw vss | one pfet_01v8_lvt diode into a res_high_po pull-down, two bias-free inverters on vraw with a 3.2 pF MIM hold returned to vraw behind a 110 kohm zero, 0.8 pF from vraw to the sense node, and a 50/0.15 um nfet_01v8 shunt mirrored from the second inverter, drawn in layout/limiter.tcl |
| bias | vraw ib_ota ib_por vss | beta-multiplier current reference with start-up |
| regulator | vraw vreg vref ib vfb vtap vss | LVT-pair OTA, pfet_01v8 pass device, 3 pF compensation returned through a common-gate buffer into the pass gate, 1 pF from vraw to the pass gate, a dropout clamp, fixed res_high_po divider, a sink on vreg opened by a rising raw rail and starved by an LVT cascode while vreg is low |
| por | vraw vreg vtap vref vref_ok ib por_h por_n vss | comparator whose hysteresis comes from a second input device switched in by its output |
| testif | vraw vreg sel0 sel1 load_en por_h probe test_clk test_data vss | level shifters, transmission gates for vraw and vss, a two-stage buffer on vraw that reads vreg, a switched 3 uA load of a res_high_po in series with a triode nfet, pin pull-downs |
| testmode | test_clk test_data por_n sel[1:0] load_en | SystemVerilog controller, 29 flip-flops |

The top cell `frontend` has the ports rf, vss, vraw, vreg, vref, vref_ok, por_n, test_clk, test_data, probe, sel0, sel1 and load_en. The input vref_ok is the bandgap's ready flag; the reset stays asserted until it is high.

## 3. Layout

The multiplier and the limiter are drawn by one Magic Tcl script each (layout/multiplier.tcl, layout/limiter.tcl) with the kit's own device generators and explicit wires. `make all` draws them into build/layout/, and signoff/multiplier.toml and signoff/limiter.toml check each block alone with the kit's KLayout deck, Magic's full rules, LVS and capacitance-only extraction. signoff/frontend.toml names both layouts, so every whole-circuit row simulates their extracted netlists, while the other cells stay schematics with estimated wire loads.

The multiplier's two stages are drawn by one procedure, so that each carries the same wiring. Each pump capacitor has its bottom plate on the 8 um wide rf line and each storage capacitor its bottom plate on vss, and every native device sits in its own p+ ring. The limiter's sense diode and its mirror share one column in one n-well, the 10-finger shunt has its own guard ring, and the vraw and vss straps are 24 um of metal for the tester's 20 mA. The shunt's 0.32 um metal2 fingers carry about 4 mA each at a forced 1.95 V, which is above the usual rating of that metal, and sign-off does not check current density.

The pictures below were written by layout/snapshot.py (`make layout`) from the GDS of the scripts.

![multiplier layout](doc/multiplier_layout.png)

![limiter layout](doc/limiter_layout.png)

## 4. Model

The Verilog-A model in model/ has one module for each block (multiplier.va, limiter.va, regulator.va, por.va). OpenVAF compiles them during `make all`, signoff/frontend.toml loads them through `[spice] osdi`, and spice/frontend_model.spice joins them into the front end. Each is written as its equations.

| Module | Equations |
|---|---|
| multiplier | The rf amplitude A follows v(rf) and its quadrature v'/omega through an envelope of two RF periods. With diode bias -vraw/2N and a threshold that rises with vraw by a body term, x = cos(angle/2) = (vt + body vraw + vraw/2N)/A. Idc and the first-harmonic current are the class-C square-law integrals of `make sizing`, with Kd W/L falling with the peak overdrive A(1 - x). The rf port takes 2N I1/A times a fitted scale plus a loss conductance, and an input capacitance bilinear in A and vraw. |
| limiter | I = g vraw + Is exp((vraw - Vk)/Vs) + gon Vslope ln(1 + exp((vraw - Vk)/Vslope)), a subthreshold turn-on into the shunt's straight line above the knee. |
| regulator | A loop state x slews toward vset = gain vref as dx/dt = SR tanh(2 pi f (vset - x)/SR). The pass device sources min((vraw - vreg)/rdrop, (x - vreg)/rout), and the quiescent current is drawn from vraw. |
| por | The threshold is vref (rise - (rise - fall) s), where the state s follows a smooth decision on vreg with a 50 ns time constant. The released state lowers its own threshold, so the hysteresis is continuous positive feedback with no events. |

daelix/fit.py takes every parameter from block runs that the model and agreement benches make at their own corner, on the netlists that the transistor rows use: the extracted multiplier driven at six amplitudes into three forced rails (Idc, and the first-harmonic admittance at the pad), the extracted limiter swept in voltage below its knee and in current above it, the regulator's operating points (regulated level, output resistance, dropout and quiescent current), a 1 us raw-rail ramp for its slew and settling time, and the reset's levels with vreg forced. The `model` bench then runs the model from RF onset at -6 dBm and 3 uA behind the bench antenna. The `agreement` bench runs the same onset on the model and on the whole circuit with the extracted core for 8 us, compares the settled raw rails, compares the multiplier's current into a held 1.2 V at -10 dBm on the model and on the extracted multiplier, and compares the onset times.

In the clean-clone run of section 6, the model reaches vreg 1.14 V after 1.62 to 2.30 us and releases the reset after 1.14 to 1.44 us over the three corners (startup_rail and startup_release, 10 us allowed). Its settled raw rail agrees with the transistors' within 0.002% (model_agreement), because at -6 dBm the rail sits on the limiter, whose clamp both share. The multiplier's current into the held 1.2 V agrees within 2.0 to 3.8%. The model runs ahead of the transistors by 0.37 to 0.82 us to the rail and 0.60 to 1.45 us to release, because it leaves out the current that the regulator's sink and slew boosts draw from vraw during start-up, and the project's own rows hold that difference to 2 us. Into a held 1.6 V at +10 dBm the model's multiplier delivers 18% more than the extracted multiplier at tt (failure notes), so the model's efficiency above about -6 dBm is optimistic.

`make model` fits each corner and sweeps the available power from -25 to +10 dBm on the model, into build/model/sweep_CORNER.csv, which the datasheet plots.

## 5. Test-mode controller

The controller (rtl/testmode.sv) is checked by its self-checking Icarus bench (logic_sim) and placed and routed by the stock OpenROAD flow on sky130hd from flow/config.mk and flow/constraint.sdc, with a 1 us period on test_clk. flow/run.sh runs the flow into build/flow/, times the routed design with OpenROAD at ss_n40C_1v28 and ff_n40C_1v56 with a 5% derate, and prints the worst setup and hold slack and the routed design's detailed-route and antenna violations (bench logic_flow). In the clean-clone run of section 6, synthesis gave 77 cells (1167 um2), the setup slack is 690.3 ns, the hold slack 0.221 ns and there is no violation. The worst setup path starts at test_data behind its 300 ns input delay. The slowest path that starts at a register, a recovery path from the reset synchroniser, arrives after 9.5 ns at ss_n40C_1v28.

The controller runs from vreg, 1.14 to 1.26 V, below the 1.28 V of sky130_fd_sc_hd's slowest Liberty (ss_n40C_1v28). The kit has no Liberty of that library below 1.28 V, so vreg's range is not timed, and the 690 ns of setup slack at 1.28 V is the margin that must cover the slower cells at 1.14 V.

## 6. Results

The tables below give each row of the three configurations from `.ci/run` on a clean clone of commit f75f6e6 (`signoff run` on signoff/frontend.toml, verdict SIGNOFF OPEN, and on signoff/limiter.toml and signoff/multiplier.toml, both SIGNOFF PASS), which took 27.9 minutes on 8 cores. They were written by `python3 -m daelix.results` from that run's report. Each corner's figure is its worst condition, such as the worse of vdd 1.3 and 1.95 V, and mismatch rows give the 3-sigma figure nearer the limit. The worst margin is the worst corner's distance to the nearer bound, as a share of the window for two-sided rows and of the bound for one-sided rows, and n/a marks a bound of zero. Figures marked extracted core come from whole-circuit benches that simulate the extracted multiplier and limiter with the other cells as schematics with estimated wire loads, extracted marks benches of a drawn block alone, schematic marks benches without a drawn block, model marks the Verilog-A model fitted at the corner, model against extracted core marks its comparison with the transistors, RTL marks the controller's bench in Icarus and routed layout marks the controller after the OpenROAD flow. Rows marked open stand in signoff/pending with their reasons and best figures. Four planted faults are built (a reversed shift in the controller, a reversed hysteresis switch in the reset comparator, a Miller capacitor a hundred times too large in the regulator, which the model's fit turns into 12 us on startup_rail at tt and ss_cold, and a missing contact in the limiter's layout), and all four were caught in that run.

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
| model_agreement (%) | 0.0005 | 0.0011 | 0.0019 | at most 5 | model against extracted core | 100% | pass |
| startup_rail (us) | 1.951 | 1.620 | 2.300 | at most 10 | model | 77% | pass |
| startup_release (us) | 1.318 | 1.135 | 1.436 | at most 10 | model | 86% | pass |
| logic_bench | 0 |  |  | at most 0 | RTL | n/a | pass |
| logic_reset | 0 |  |  | at most 0 | RTL | n/a | pass |
| logic_setup_slack (ns) | 690.3 |  |  | at least 0 | routed layout | n/a | pass |
| logic_hold_slack (ns) | 0.2210 |  |  | at least 0 | routed layout | n/a | pass |
| logic_route | 0 |  |  | at most 0 | routed layout | n/a | pass |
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
| model_held_current (%) | 3.843 | 3.303 | 2.013 | at most 5 | model against extracted core | 23% | pass |
| model_rail_time (us) | 0.3737 | 0.4464 | 0.8159 | at most 2 | model against extracted core | 59% | pass |
| model_release_time (us) | 0.8701 | 0.6009 | 1.447 | at most 2 | model against extracted core | 28% | pass |
| return_loss (dB) | 48.05 |  |  | at least 10 | extracted core | 380% | not judged (stretch) |

The efficiency bench of that run found the threshold at -18.01 dBm available in one trial and confirmed -17.91 dBm, where the extracted core showed 48.1 dB of return loss against the bench antenna, and it took 227 s of CPU. The linestep and onset rows show 0% margin because their figures sit within a few millivolts of the limit (onset_vreg_low is read from the moment vreg first reaches 1.14 V, so it starts at its bound). After the sign-off runs, .ci/run fitted the model at the three corners and swept it, and the committed doc/datasheet.md and its plots were written by the committed generator from that run's files.

The drawn blocks' own configurations gave the following rows on their extracted netlists.

| Row | tt | ss_cold | ff_hot | Limit | Netlist | Worst margin | Status |
|---|---|---|---|---|---|---|---|
| vraw_typical (V) | 3.384 |  |  | at least 1.2 | extracted | 182% | pass |
| vraw_corners (V) | 3.384 | 3.974 | 2.215 | at least 1.2 | extracted | 85% | not judged (stretch) |

| Row | tt | ss_cold | ff_hot | Limit | Netlist | Worst margin | Status |
|---|---|---|---|---|---|---|---|
| clamp_extracted (V) | 1.559 | 1.777 | 1.315 | at most 1.85 | extracted | 4% | pass |


### 6.1 Reader's field

A reader talks by dropping its carrier, so the front end now carries a storage cell of about 100 pF (cells/storage.sch, MIM on met3 and met4 stacked) beside the die's 20 pF, and the model fits that cell at each corner. The reader bench puts one 100% low of 2 us with 20 ns edges into a settled tag with 3 uA on vreg, at -6 and +10 dBm. The linefall, brownout, probeloop and drain benches are block benches beside it. The tables of section 6 above come from the run of f75f6e6, before these changes, and no whole CI run has been made of the present circuit yet.

The figures below come from single `signoff sim` runs made on the merged circuit (limiter re-compensated for 120 pF, reset with a fast-fall path, the earlier regulator) at the commit that merged them, 3292b0c, and on the branches that preceded it.

| Row | tt | ss_cold | ff_hot | Limit | Status |
|---|---|---|---|---|---|
| reader_vraw, +10 dBm (V) | 1.702 | 1.911 | not run on the merged circuit | at most 1.95 | met where run |
| reader_vreg_low (V) | 1.083 | 1.121 | 1.038 (-6 dBm, earlier limiter) | at least 1.14 | open |
| limiter_stability at 10 uA, 120 pF (deg) | 63.7 | 64.9 | 61.0 | at least 45 | met |
| limstep_peak (V) | 1.866 | 2.066 | 1.630 | at most 1.95 | open |
| probe_stability (deg) | 56.6 | 68.6 | 53.3 | at least 45 | met |
| brownout_reset (V) | 2.3e-5 | 1.6e-4 | 5.9e-5 | at most 0.1 | met |
| test_load_mismatch, 3 sigma of 30 (uA) | 3.002 to 3.026 | | | 2.85 to 3.15 | met |

The drain bench with the carrier off and 3 uA on vreg reads 6.0 uA (tt), 4.3 uA (ss_cold) and 13.5 uA (ff_hot) from vraw at 1.20 V. At ff_hot 8.3 uA of it is the multiplier's native devices leaking back, which the storage alone cannot carry through a 2 us low within the hot corner's 0.11 V of headroom. The ride-through table of `make reader` (90% lows of 3.3 and 13.1 us at +10 dBm) is doc/ridethrough.csv, made on bafba13 before the limiter and reset changes, and every case there misses vreg's low bound by 6 to 46 mV.

## 7. Crossings

Each block's shortest bench and the whole-circuit rf bench were run once, outside CI, at seven corners that cross the specification's ranges (`make crossings`, corners in benches/crossings.toml), on the circuits of commit c6d46e7. doc/crossings.rst holds every run with its figure and command, and was written from those runs by daelix/crossings.py. In the rf bench vreg read 1.182 to 1.192 V, with the reset released, at all six crossings where it ran. The misses are listed in signoff/pending under keys that start with crossing: the limiter's phase margin at fs_cold and ss_low_rc, its clamp window at the two passive crossings, the power step and the load step as at the locked corners, and the test load, whose resistor and bias spreads cancel only when process and passives move together.

## 8. Use

The project needs the `signoff` command of this machine, which judges every row of the configurations in signoff/. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Set up and run the whole check (netlists, logic image, layouts, pytest, then `signoff run` on every configuration in signoff/):

    .ci/run

`.ci/run` then writes the datasheet from that run (`make datasheet`) and says whether the committed copy equals it.

Run the tests alone with `make test`. `make model` fits the model at tt, ss_cold and ff_hot and writes the rails and the efficiency against available power from -25 to +10 dBm into build/model/. `make testmode` runs the controller's Icarus bench and then the OpenROAD flow through flow/run.sh. `make datasheet` writes doc/datasheet.md and its plots from the last `signoff run` of signoff/frontend.toml and the model's sweeps, and makes either one first where it does not exist. `make layout` draws the multiplier and the limiter, runs their own configurations (DRC, LVS, extraction and the block's row on the extracted netlist) and writes the two layout pictures. Other targets are `make sizing N=1..5 IDC=3u VDC=1.2`, `make match`, `make typ`, `make corners`, `make mc` and `make crossings`. `make match` is run by hand after a change to the multiplier or the limiter. It extracts both, alternates a threshold power search with a conjugate match of the bench antenna at the typical corner, and rewrites benches/antenna.spice, which is committed.

## 9. Whole-circuit run time

One RF microsecond of the whole circuit with the extracted core costs about 53 CPU seconds at -6 dBm and 87 CPU seconds at +10 dBm. The figures come from `signoff sim signoff/frontend.toml rf --corner ss_cold` (8 us of RF, 421 s of user time) and `signoff sim signoff/frontend.toml overdrive --corner ss_cold` (2 us from RF onset at +10 dBm, 173 s) on commit 58261fb, with a 27.3 ps maximum step, reltol 1e-3, one thread and the controller in d_cosim. The schematic core of the first circuit took about 55 s at tt. The efficiency search, the longest serial run, took 227 s of CPU in the run of section 6, well under the 30 minutes that signoff allows one run.

In the run of section 6, the agreement bench, whose 8 us transistor run from RF onset is the longest new run, took 7.9 to 9.4 minutes of wall time per corner with its fits, the model bench 50 to 78 s per corner and the controller's flow 64 s. The model's sweeps and the datasheet added about 6 minutes after the sign-off runs.
