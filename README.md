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

## 3. Results

The table below gives each row of signoff/frontend.toml from `.ci/run` on a clean clone of commit 08d0862 (`signoff run signoff/frontend.toml`, verdict SIGNOFF OPEN). Every figure comes from the schematic netlists that xschem writes under build/cells, with the estimated wire loads and no extracted layout. Where a row runs at two conditions (vdd 1.3 and 1.95 V, two ramps or two load currents), the worse figure is shown. Rows marked open stand in signoff/pending with their reasons, as do the model, the drawn blocks, the OpenROAD flow of the controller, two of the four planted faults and the datasheet, which are not built yet. The planted faults built so far (a reversed shift in the controller and a reversed hysteresis switch in the reset comparator) are caught.

| Row | tt | ss_cold | ff_hot | Limit | Status |
|---|---|---|---|---|---|
| vreg_typical (V) | 1.191 |  |  | 1.14 to 1.26 | met |
| vreg (V) | 1.191 | 1.191 | 1.185 | 1.14 to 1.26 | met |
| por_released (V) | 1.191 | 1.191 | 1.185 | at least 1 | met |
| vraw_limit (V) | 1.747 | 1.900 | 1.590 | at most 1.95 | met |
| efficiency (%) | 21.6 |  |  | at least 3 | met |
| sensitivity (dBm) | -18.0 |  |  | at most -10 | met (stretch) |
| por_release (V) | 1.048 | 1.055 | 1.043 | 1 to 1.1 | met |
| por_hysteresis (mV) | 69.8 | 65.7 | 78.7 | at least 40 | met |
| por_release_mismatch (V), 3 sigma of 30 | 1.019 to 1.074 |  |  | 1 to 1.1 | met |
| por_hysteresis_mismatch (mV), 3 sigma of 30 | 63.1 to 75.9 |  |  | at least 40 | met |
| quiescent (uA) | 1.447 |  |  | at most 1.5 | met |
| vreg_mismatch (V), 3 sigma of 30 | 1.153 to 1.218 |  |  | 1.14 to 1.26 | met |
| regulator_stability (deg) | 94.7 | 95.4 | 86.2 | at least 45 | met |
| limiter_stability (deg) | 88.3 | 87.5 | 89.2 | at least 45 | met |
| startup_regulator (V) | 1.191 | 1.189 | 1.185 | 1.14 to 1.26 | met |
| startup_reset (V) | 1.191 | 1.189 | 1.185 | at least 1 | met |
| probe_accuracy (mV) | 1.479 | 2.104 | 1.184 | at most 15 | met |
| logic_bench | 0 |  |  | at most 0 | met |
| logic_reset | 0 |  |  | at most 0 | met |
| device_stress (V) | 2.942 | 3.055 | 2.839 | at most 3.6 | met |
| rf_peak (V) | 1.830 | 1.765 | 1.988 | at most 3.6 | met |
| clamp_low_current (V) | 1.536 | 1.683 | 1.357 | at least 1.27 | met |
| clamp_high_current (V) | 1.609 | 1.732 | 1.491 | at most 1.85 | met |
| por_reassertion (V) | 0.978 | 0.990 | 0.964 | at least 0.9 | met |
| reset_while_low (V) | 0.003 | 0.0035 | 0.001 | at most 0.1 | met |
| reset_reference_late (V) | 0.0024 | 0.003 | 0.0025 | at most 0.1 | met |
| vreg_overshoot (V) | 1.191 | 1.190 | 1.213 | at most 1.26 | met |
| test_load_on (uA) | 2.789 | 2.095 | 3.966 | 2.85 to 3.15 | open |
| test_load_off (nA) | 0.020 | 0.0000002 | 2.826 | at most 10 | met |
| vraw_step_limit (V) | 2.199 | 2.503 | 1.718 | at most 1.95 | open |
| step_device_stress (V) | 3.435 | 3.711 | 2.979 | at most 3.6 | open |
| vreg_light_load (V) | 1.254 | 1.252 | 1.254 | at most 1.26 | met |
| vreg_step_on (V) | 1.120 | 1.124 | 1.117 | at least 1.14 | open |
| vreg_step_off (V) | 1.243 | 1.241 | 1.237 | at most 1.26 | met |
| reset_through_step (V) | 1.120 | 1.124 | 1.117 | at least 1 | met |
| return_loss (dB) | 33.4 |  |  | at least 10 | met (goal) |

The efficiency bench of that run found the threshold at -18.10 dBm available and confirmed -18.00 dBm, where the core showed 33.4 dB of return loss against the bench antenna. The bench took 347 s of CPU. The whole run took 8.9 minutes of wall time on 8 cores, and both planted faults were caught.

## 4. Use

The project needs the `signoff` command of this machine, which judges every row of signoff/frontend.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Set up and run the whole check (netlists, logic image, pytest, then `signoff run` on every configuration in signoff/):

    .ci/run

Run the tests alone with `make test`. Other targets are `make sizing N=1..5 IDC=3u VDC=1.2`, `make match`, `make typ`, `make corners` and `make mc`. `make match` is run by hand after a change to the multiplier. It alternates a threshold power search with a conjugate match of the bench antenna at the typical corner and rewrites benches/antenna.spice, which is committed.

## 5. Whole-circuit run time

One RF microsecond of the whole circuit costs about 55 CPU seconds on one core. The figure comes from the rf bench at tt on commit e6836da (`signoff sim signoff/frontend.toml rf --corner tt`), which ran 8 us of RF with a 27.3 ps maximum step, reltol 1e-3, one thread and the controller in d_cosim, and took 440 s of user time. The same run took 467 s at ss_cold and 410 s at ff_hot. This is almost twice the plan's estimate of 30 s. The overdrive bench at tt took 617 s of CPU at reltol 1e-4 against 277 s at 1e-3, and its figures moved by less than 2 mV, so the decks that run the RF set reltol 1e-3.
