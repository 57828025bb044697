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
| multiplier | rf vraw vss | two-stage Dickson of diode-connected nfet_03v3_nvt (7/0.9 um lower, 16/0.9 um upper), 1 pF cap_mim_m3_1 pumps, chosen by `make sizing` |
| limiter | vraw vss | five-device nfet_01v8 sense chain into res_high_po, an inverting gain stage, and a 200/0.15 um pfet_01v8_hvt shunt, with no bias |
| bias | vraw ib_ota ib_por ib_load vss | beta-multiplier current reference with start-up |
| regulator | vraw vreg vref ib vfb vtap vss | five-transistor OTA, pfet_01v8 pass device whose gate defaults on, 9.8 pF Miller capacitor with slew boosts, fixed res_high_po divider |
| por | vraw vreg vtap vref vref_ok ib por_h por_n vss | comparator whose hysteresis comes from a second input device switched in by its output |
| testif | vraw vreg sel0 sel1 load_en por_h ib_load probe test_clk test_data vss | level shifters, three-channel transmission-gate mux, switched 3 uA sink, pin pull-downs |
| testmode | test_clk test_data por_n sel[1:0] load_en | SystemVerilog controller, 29 flip-flops |

The top cell `frontend` has the ports rf, vss, vraw, vreg, vref, vref_ok, por_n, test_clk, test_data, probe, sel0, sel1 and load_en. The input vref_ok is the bandgap's ready flag; the reset stays asserted until it is high.

## 3. Results

The table below gives the figures of the first circuit, each from `signoff sim signoff/frontend.toml BENCH --corner CORNER` on the schematic netlists that xschem writes under build/cells/. Figures not yet met are listed in signoff/pending with their reasons.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| regulation.vreg (V) | 1.191 | 1.190 | 1.189 | 1.14 to 1.26 |
| por.vrise (V) | 1.046 | 1.047 | 1.040 | 1.00 to 1.10 |
| por.hyst_mv (mV) | 58.2 | 48.1 | 58.0 | at least 40 |
| quiescent.iq_ua (uA, vraw 1.4 V) | 1.067 | | | at most 1.5 at tt |
| regloop.pm_deg, no load (deg) | 71.7 | 72.4 | 114 | at least 45 |
| limloop.pm_deg, 10 uA (deg) | 79.1 | 76.9 | 82.8 | at least 45 |
| limloop.vclamp_1m (V) | 1.862 | 2.351 | 1.312 | at most 1.85 (own) |

The whole circuit's run time is given in section 5.

## 4. Use

The project needs the `signoff` command of this machine, which judges every row of signoff/frontend.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Set up and run the whole check (netlists, logic image, pytest, then `signoff run` on every configuration in signoff/):

    .ci/run

Run the tests alone with `make test`. Other targets are `make sizing N=1..5 IDC=3u VDC=1.2`, `make match`, `make typ`, `make corners` and `make mc`. `make match` is run by hand after a change to the multiplier. It alternates a threshold power search with a conjugate match of the bench antenna at the typical corner and rewrites benches/antenna.spice, which is committed.

## 5. Whole-circuit run time

One RF microsecond of the whole circuit costs about 55 CPU seconds on one core. The figure comes from the rf bench at tt on commit e6836da (`signoff sim signoff/frontend.toml rf --corner tt`), which ran 8 us of RF with a 27.3 ps maximum step, reltol 1e-3, one thread and the controller in d_cosim, and took 440 s of user time. The same run took 467 s at ss_cold and 410 s at ff_hot. This is almost twice the plan's estimate of 30 s. The overdrive bench at tt took 617 s of CPU at reltol 1e-4 against 277 s at 1e-3, and its figures moved by less than 2 mV, so the decks that run the RF set reltol 1e-3.
