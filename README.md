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
| regulator | vraw vreg vref ib vfb vtap vss | LVT-pair OTA, pfet_01v8 pass device, 1.5 pF compensation returned through a common-gate buffer into the pass gate, 1 pF behind 150 kohm from vraw to the pass gate, a dropout clamp, fixed res_high_po divider, a sink on vreg opened by a rising raw rail and starved by an LVT cascode while vreg is low |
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

daelix/fit.py takes every parameter from block runs that the model and agreement benches make at their own corner, on the netlists that the transistor rows use: the extracted multiplier driven at six amplitudes into three forced rails (Idc, and the first-harmonic admittance at the pad), the extracted limiter swept in voltage below its knee and in current above it, the regulator's operating points (regulated level, output resistance, dropout and quiescent current), a 1 us raw-rail ramp for its slew and settling time, and the reset's levels with vreg forced. The `model` bench then runs the model from RF onset at -6 dBm and 3 uA behind the bench antenna. The `agreement` bench runs the same onset on the model for 14 us and, through the onset deck (benches/onset.spice), on the whole circuit with the extracted core for 8 us, whose figures it also prints for onset_vreg_high and onset_vreg_low. It takes the transistors' settled raw rail from a 2.5 us run started near the operating point as the rf deck does, compares the settled raw rails, compares the multiplier's current into a held 1.2 V at -10 dBm on the model and on the extracted multiplier, and compares the onset times.

In the clean-clone run of 7c0f5e2, on the regulator before its lead resistor, the model reaches vreg 1.14 V after 1.62 to 2.30 us and releases the reset after 1.14 to 1.44 us over the three corners (startup_rail and startup_release, 10 us allowed). Its settled raw rail agrees with the transistors' within 0.002% (model_agreement), because at -6 dBm the rail sits on the limiter, whose clamp both share. The multiplier's current into the held 1.2 V agrees within 2.0 to 3.8%. The model runs ahead of the transistors by 0.37 to 0.82 us to the rail and 0.60 to 1.45 us to release, because it leaves out the current that the regulator's sink and slew boosts draw from vraw during start-up, and the project's own rows hold that difference to 2 us. Into a held 1.6 V at +10 dBm the model's multiplier delivers 18% more than the extracted multiplier at tt (failure notes), so the model's efficiency above about -6 dBm is optimistic.

`make model` fits each corner and sweeps the available power from -25 to +10 dBm on the model, into build/model/sweep_CORNER.csv, which the datasheet plots.

## 5. Test-mode controller

The controller (rtl/testmode.sv) is checked by its self-checking Icarus bench (logic_sim) and placed and routed by the stock OpenROAD flow on sky130hd from flow/config.mk and flow/constraint.sdc, with a 1 us period on test_clk. flow/run.sh runs the flow into build/flow/, times the routed design with OpenROAD at ss_n40C_1v28 and ff_n40C_1v56 with a 5% derate, and prints the worst setup and hold slack and the routed design's detailed-route and antenna violations (bench logic_flow). In the clean-clone run of section 6, synthesis gave 77 cells (1167 um2), the setup slack is 690.3 ns, the hold slack 0.221 ns and there is no violation. The worst setup path starts at test_data behind its 300 ns input delay. The slowest path that starts at a register, a recovery path from the reset synchroniser, arrives after 9.5 ns at ss_n40C_1v28.

The controller runs from vreg, 1.14 to 1.26 V, below the 1.28 V of sky130_fd_sc_hd's slowest Liberty (ss_n40C_1v28). The kit has no Liberty of that library below 1.28 V, so vreg's range is not timed, and the 690 ns of setup slack at 1.28 V is the margin that must cover the slower cells at 1.14 V.

## 6. Results

The table below gives each row of signoff/frontend.toml from `.ci/run` on a clean clone of commit 914c996, which took 60.7 minutes on 8 cores and 407 CPU minutes (48.4 minutes in the sign-off's rows) and ended SIGNOFF OPEN on signoff/frontend.toml and SIGNOFF PASS on signoff/limiter.toml and signoff/multiplier.toml. The later commits change only documents. The table was written by `python3 -m daelix.results` from that run's report. Each corner's figure is its worst condition, such as the worse of vdd 1.3 and 1.95 V, and mismatch rows give the 3-sigma figure nearer the limit. The worst margin is the worst corner's distance to the nearer bound, as a share of the window for two-sided rows and of the bound for one-sided rows, and n/a marks a bound of zero. Figures marked extracted core come from whole-circuit benches that simulate the extracted multiplier and limiter with the other cells as schematics with estimated wire loads, extracted marks benches of a drawn block alone, schematic marks benches without a drawn block, model marks the Verilog-A model fitted at the corner, model against extracted core marks its comparison with the transistors, RTL marks the controller's bench in Icarus and routed layout marks the controller after the OpenROAD flow. Rows marked open stand in signoff/pending with their reasons and best figures. vraw_limit, device_stress and rf_peak are read from RF onset at +10 dBm until vraw has settled on the clamp, and vraw_step_limit and step_device_stress from a start 0.1 V below each corner's clamp at 1 uA. Four planted faults are built (a reversed shift in the controller, a reversed hysteresis switch in the reset comparator, a regulator compensation capacitor ten times too large, which the model's fit turns into 12 us on startup_rail, and a missing contact in the limiter's layout), and all four were caught in that run.

| Row | tt | ss_cold | ff_hot | Limit | Netlist | Worst margin | Status |
|---|---|---|---|---|---|---|---|
| vreg_typical (V) | 1.197 |  |  | 1.14 to 1.26 | extracted core | 47% | pass |
| vreg (V) | 1.197 | 1.194 | 1.194 | 1.14 to 1.26 | extracted core | 45% | pass |
| por_released (V) | 1.197 | 1.194 | 1.194 | at least 1 | extracted core | 19% | pass |
| vraw_limit (V) | 1.608 | 1.821 | 1.367 | at most 1.95 | extracted core | 7% | pass |
| efficiency (%) | 20.23 |  |  | at least 3 | extracted core | 574% | pass |
| sensitivity (dBm) | -17.72 |  |  | at most -10 | extracted core | 77% | not judged (stretch) |
| por_release (V) | 1.056 | 1.058 | 1.045 | 1 to 1.1 | schematic | 42% | pass |
| por_hysteresis (mV) | 73.59 | 67.72 | 76.29 | at least 40 | schematic | 69% | pass |
| por_release_mismatch (V), 3 sigma of 30 | 1.090 |  |  | 1 to 1.1 | schematic | 10% | pass |
| por_hysteresis_mismatch (mV), 3 sigma of 30 | 66.63 |  |  | at least 40 | schematic | 67% | pass |
| quiescent (uA) | 1.472 |  |  | at most 1.5 | schematic | 2% | pass |
| vreg_mismatch (V), 3 sigma of 30 | 1.159 |  |  | 1.14 to 1.26 | schematic | 15% | pass |
| regulator_stability (deg) | 57.40 | 58.81 | 56.62 | at least 45 | schematic | 26% | pass |
| limiter_stability (deg) | 60.04 | 53.79 | 52.56 | at least 45 | extracted | 17% | pass |
| startup_regulator (V) | 1.197 | 1.194 | 1.188 | 1.14 to 1.26 | schematic | 40% | pass |
| startup_reset (V) | 1.197 | 1.194 | 1.188 | at least 1 | schematic | 19% | pass |
| probe_accuracy (mV) | 1.479 | 2.104 | 1.183 | at most 15 | extracted core | 86% | pass |
| model_agreement (%) | 0.0007 | 0.0009 | 0.0114 | at most 5 | model against extracted core | 100% | pass |
| startup_rail (us) | 5.098 | 3.726 | 5.045 | at most 10 | model | 49% | pass |
| startup_release (us) | 3.427 | 3.479 | 4.194 | at most 10 | model | 58% | pass |
| logic_bench | 0 |  |  | at most 0 | RTL | n/a | pass |
| logic_reset | 0 |  |  | at most 0 | RTL | n/a | pass |
| logic_setup_slack (ns) | 690.3 |  |  | at least 0 | routed layout | n/a | pass |
| logic_hold_slack (ns) | 0.2210 |  |  | at least 0 | routed layout | n/a | pass |
| logic_route | 0 |  |  | at most 0 | routed layout | n/a | pass |
| vraw_step_limit (V) | 1.768 | 1.969 | 1.533 | at most 1.95 | extracted core | -1% | open |
| step_device_stress (V) | 2.995 | 3.156 | 2.808 | at most 3.6 | extracted core | 12% | pass |
| reader_vraw (V) | 1.638 | 1.883 | 1.406 | at most 1.95 | extracted core | 3% | pass |
| reader_device_stress (V) | 2.837 | 3.063 | 2.586 | at most 3.6 | extracted core | 15% | pass |
| reader_vreg_low (V) | 1.144 | 1.167 | 0.7243 | at least 1.14 | extracted core | -36% | open |
| reader_vreg_high (V) | 1.247 | 1.227 | 1.224 | at most 1.26 | extracted core | 1% | pass |
| reader_reset | 0.9999 | 1.0000 | -0.0000 | at least 0.5 | extracted core | -100% | open |
| device_stress (V) | 2.822 | 2.998 | 2.629 | at most 3.6 | extracted core | 17% | pass |
| rf_peak (V) | 1.821 | 1.767 | 1.969 | at most 3.6 | extracted core | 45% | pass |
| clamp_low_current (V) | 1.604 | 1.819 | 1.361 | at least 1.27 | extracted | 7% | pass |
| clamp_high_current (V) | 1.609 | 1.822 | 1.369 | at most 1.85 | extracted | 2% | pass |
| clamp_low_mismatch (V), 3 sigma of 30 | 1.590 |  |  | at least 1.27 | extracted | 25% | pass |
| clamp_high_mismatch (V), 3 sigma of 30 | 1.623 |  |  | at most 1.85 | extracted | 12% | pass |
| limiter_tester_current (mA) | 13.47 | 12.26 | 14.70 | at most 20 | extracted | 27% | pass |
| limstep_peak (V) | 1.859 | 2.057 | 1.628 | at most 1.95 | extracted | -5% | open |
| por_reassertion (V) | 0.9820 | 0.9903 | 0.9691 | at least 0.9 | schematic | 8% | pass |
| reset_while_low (V) | 0.0040 | 0.0035 | 0.0028 | at most 0.1 | schematic | 96% | pass |
| reset_reference_late (V) | 0.0038 | 0.0039 | 0.0032 | at most 0.1 | schematic | 96% | pass |
| vreg_overshoot (V) | 1.199 | 1.201 | 1.197 | at most 1.26 | schematic | 5% | pass |
| test_load_on (uA) | 3.023 | 2.991 | 2.994 | 2.85 to 3.15 | extracted core | 42% | pass |
| test_load_mismatch (uA), 3 sigma of 30 | 3.028 |  |  | 2.85 to 3.15 | schematic | 41% | pass |
| test_load_off (nA) | 0.0001 | 0.0000 | 0.7442 | at most 10 | extracted core | 93% | pass |
| probe_vreg_low (V) | 1.185 | 1.187 | 1.181 | at least 1.14 | extracted core | 4% | pass |
| probe_vreg_high (V) | 1.195 | 1.197 | 1.192 | at most 1.26 | extracted core | 5% | pass |
| probe_vreg_err (mV) | 1.476 | 3.786 | 2.013 | at most 15 | extracted core | 75% | pass |
| probe_reset (V) | 1.185 | 1.187 | 1.181 | at least 1 | extracted core | 18% | pass |
| probe_stability (deg) | 56.60 | 68.57 | 53.33 | at least 45 | schematic | 19% | pass |
| brownout_reset (V) | 0.0000 | 0.0002 | 0.0004 | at most 0.1 | schematic | 100% | pass |
| brownout_release (V) | 1.175 | 1.180 | 1.172 | at least 1 | schematic | 17% | pass |
| brownout_vreg (V) | 1.175 | 1.180 | 1.172 | 1.14 to 1.26 | schematic | 27% | pass |
| linestep_high (V) | 1.214 | 1.233 | 1.216 | at most 1.26 | schematic | 2% | pass |
| linestep_low (V) | 1.141 | 1.141 | 1.141 | at least 1.14 | schematic | 0% | pass |
| linefall_low (V) | 1.145 | 1.112 | 1.154 | at least 1.14 | schematic | -2% | open |
| linefall_high (V) | 1.252 | 1.247 | 1.231 | at most 1.26 | schematic | 1% | pass |
| linefall_reset | 0.9989 | 0.9981 | 0.9990 | at least 0.5 | schematic | 100% | pass |
| vreg_light_load (V) | 1.223 | 1.213 | 1.230 | at most 1.26 | schematic | 2% | pass |
| vreg_step_on (V) | 1.127 | 1.132 | 1.127 | at least 1.14 | schematic | -1% | open |
| vreg_step_off (V) | 1.248 | 1.249 | 1.243 | at most 1.26 | schematic | 1% | pass |
| reset_through_step (V) | 1.127 | 1.132 | 1.127 | at least 1 | schematic | 13% | pass |
| regulator_stability_mismatch (deg), 3 sigma of 30 |  | 52.78 | 53.66 | at least 45 | schematic | 17% | pass |
| vreg_mismatch_corners (V), 3 sigma of 30 |  | 1.165 | 1.151 | 1.14 to 1.26 | schematic | 9% | pass |
| onset_vreg_high (V) | 1.209 | 1.238 | 1.197 | at most 1.26 | extracted core | 2% | pass |
| onset_vreg_low (V) | 1.140 | 1.140 | 1.140 | at least 1.14 | extracted core | 0% | pass |
| model_held_current (%) | 3.843 | 3.303 | 2.013 | at most 5 | model against extracted core | 23% | pass |
| model_rail_time (us) | 1.129 | 0.1676 | 0.5054 | at most 2 | model against extracted core | 44% | pass |
| model_release_time (us) | 0.2487 | 0.1266 | 0.9683 | at most 2 | model against extracted core | 52% | pass |
| return_loss (dB) | 49.16 |  |  | at least 10 | extracted core | 392% | not judged (stretch) |

The efficiency bench of that run set the raw-rail hold at 1.1822 V by secant steps, found the threshold at -17.82 dBm available in two trials and confirmed -17.72 dBm, where the extracted core showed 49.2 dB of return loss against the bench antenna, and it took 943 s of CPU. regulator_stability is read with the loop opened at the pass device's gate, at vraw 1.3 V, the corner's vdd and 1.95 V. onset_vreg_low is read from the moment vreg first reaches 1.14 V, so it starts at its bound. doc/datasheet.md and its plots were written by `make datasheet` in that run, from its report and the model's sweeps that `make model` made in the same run.

The drawn blocks' own configurations gave the following rows on their extracted netlists in the clean-clone run of f75f6e6. The limiter has been redrawn since, and the figures of its later run are not copied here.

| Row | tt | ss_cold | ff_hot | Limit | Netlist | Worst margin | Status |
|---|---|---|---|---|---|---|---|
| vraw_typical (V) | 3.384 |  |  | at least 1.2 | extracted | 182% | pass |
| vraw_corners (V) | 3.384 | 3.974 | 2.215 | at least 1.2 | extracted | 85% | not judged (stretch) |

| Row | tt | ss_cold | ff_hot | Limit | Netlist | Worst margin | Status |
|---|---|---|---|---|---|---|---|
| clamp_extracted (V) | 1.559 | 1.777 | 1.315 | at most 1.85 | extracted | 4% | pass |


### 6.1 Reader's field

A reader talks by dropping its carrier, so the front end carries a storage cell of about 100 pF (cells/storage.sch, MIM on met3 and met4 stacked) beside the die's 20 pF, and the model fits that cell at each corner. The reader bench puts one 100% low of 2 us with 20 ns edges into a settled tag with 3 uA on vreg, at -6 and +10 dBm. The linefall, brownout, probeloop and drain benches are block benches beside it. The regulator is compensated through a common-gate current buffer with 1 pF behind 150 kohm from vraw to the pass gate, so that the pass gate follows vraw in both directions, and the resistor's zero keeps the loop's phase margin with every loop opened at the pass gate. The limiter's holding capacitor returns to vraw, so that its shunt stays off below the knee from RF onset.

In the run of section 6 the reader rows are met at tt and ss_cold at both levels, and vreg stays at or below 1.247 V after the return at every corner. At ff_hot the rail itself falls through the low and the reset asserts at +10 dBm. The drain bench with the carrier off and 3 uA on vreg read 6.0 uA (tt), 4.3 uA (ss_cold) and 13.5 uA (ff_hot) from vraw at 1.20 V on an earlier circuit, and at ff_hot 8.3 uA of it is the multiplier's native devices leaking back, which the storage alone cannot carry through a 2 us low within the hot corner's 0.11 V of headroom. The compensation capacitor of 1.5 pF lets vreg climb from RF onset within the startup and agreement rows. With the lead resistor the 5 mA linefall return, the step off, the ss_cold onset and the 1 us raw-rail ramp keep vreg in its window, while the 3 uA step on and the 45 uA linefall return at ss_cold dip vreg a little below 1.14 V and stand open in signoff/pending with the attempts in doc/failures.md.

The ride-through table of `make reader` (90% lows of 3.3 and 13.1 us at +10 dBm) is doc/ridethrough.csv, made on d9920ad, whose circuit is that of section 6. The 3.3 us low rides through at tt and ss_cold and resets the tag at ff_hot. The three 13.1 us runs did not finish within the reader bench's 20 minutes, on a machine that ran the clean-clone CI beside them, and print no figure.

## 7. Crossings

Each block's shortest bench and the whole-circuit rf bench were run once, outside CI, at seven corners that cross the specification's ranges (`make crossings`, corners in benches/crossings.toml), on the circuits of commit c6d46e7. doc/crossings.rst holds every run with its figure and command, and was written from those runs by daelix/crossings.py. In the rf bench vreg read 1.182 to 1.192 V, with the reset released, at all six crossings where it ran. The misses are listed in signoff/pending under keys that start with crossing: the limiter's phase margin at fs_cold and ss_low_rc, its clamp window at the two passive crossings, the power step and the load step as at the locked corners, and the test load, whose resistor and bias spreads cancel only when process and passives move together.

## 8. Use

The project needs the `signoff` command of this machine, which judges every row of the configurations in signoff/. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Set up and run the whole check (netlists, logic image, layouts, pytest, then `signoff run` on every configuration in signoff/):

    .ci/run

`.ci/run` then writes the datasheet from that run (`make datasheet`) and says whether the committed copy equals it.

Run the tests alone with `make test`. `make model` fits the model at tt, ss_cold and ff_hot and writes the rails and the efficiency against available power from -25 to +10 dBm into build/model/. `make testmode` runs the controller's Icarus bench and then the OpenROAD flow through flow/run.sh. `make datasheet` writes doc/datasheet.md and its plots from the last `signoff run` of signoff/frontend.toml and the model's sweeps, and makes either one first where it does not exist. `make layout` draws the multiplier and the limiter, runs their own configurations (DRC, LVS, extraction and the block's row on the extracted netlist) and writes the two layout pictures. Other targets are `make sizing N=1..5 IDC=3u VDC=1.2`, `make match`, `make typ`, `make corners`, `make mc` and `make crossings`. `make match` is run by hand after a change to the multiplier or the limiter. It extracts both, alternates a threshold power search with a conjugate match of the bench antenna at the typical corner, and rewrites benches/antenna.spice, which is committed.

## 9. Whole-circuit run time

One RF microsecond of the whole circuit with the extracted core costs about 53 CPU seconds at -6 dBm and 87 CPU seconds at +10 dBm. The figures come from `signoff sim signoff/frontend.toml rf --corner ss_cold` (8 us of RF, 421 s of user time) and `signoff sim signoff/frontend.toml overdrive --corner ss_cold` (2 us from RF onset at +10 dBm, 173 s) on commit 58261fb, with a 27.3 ps maximum step, reltol 1e-3, one thread and the controller in d_cosim. The schematic core of the first circuit took about 55 s at tt. The efficiency search took 943 s of CPU in the run of section 6.

In the clean-clone run of 76f7ed6 (68 minutes, 411 CPU minutes) the three 8 us overdrive runs had not finished within their 30 minutes and the 8 us onset runs started last. Since then the agreement runs the onset deck itself in place of the onset bench, overdrive stops once vraw has settled, and rf and the agreement's settled run last 3 and 2.5 us. The clean-clone run of 914c996 (section 6) then took 60.7 minutes and 407 CPU minutes: the sign-off's rows took 48.4 minutes, the three overdrive runs, which each needed close to the whole 8 us, and the three agreement runs held six of the eight cores for most of them, and the model's sweeps and the datasheet followed. That is 0.7 minutes past the 60 minutes that CI is held to. frontend.toml doubles every time-out (patience 2), since one 8 us whole-circuit run takes 20 to 35 minutes while eight runs share the cores.
