# daelix-rectifier datasheet

Written by `make datasheet` (`python3 -m daelix.datasheet`) from the sign-off run `signoff run signoff/frontend.toml` in build/signoff/frontend, the model's sweeps in build/model (`make model`), and the waveforms that its por and agreement benches wrote at tt. Edit the generator, not this file.

## 1 Description

daelix-rectifier is the RF power front end of a passive UHF tag die in SKY130, working at 915 MHz. A class-C MOS voltage multiplier of diode-connected native NMOS turns the antenna's power into a raw rail (vraw) on the die's storage capacitor, and a shunt limiter keeps vraw at or below 1.95 V. A series regulator makes the tag's rail (vreg) of 1.14 to 1.26 V at 3 uA from -6 dBm available, and a power-on reset holds the tag's logic (por_n) until vreg is valid. With the RF off, a wafer tester forces vraw, unlocks test mode through a serial sequence on two pins, reads vraw, vreg or ground on a probe pad and switches a test load onto vreg.

The blocks are joined as shown below. The multiplier and the limiter are drawn in layout, and the bias, regulator, reset and test interface are schematics.

```
 antenna -- rf --[multiplier]--+-- vraw --+-----------+--------------+
                               |          |           |              |
                            storage   [limiter]    [bias]--ib--[regulator]-- vreg -- tag logic
                                                      |        vfb | vtap
 vref, vref_ok ---------------------------------------+------------[por]---- por_n
 test_clk, test_data --[testmode]-- sel, load_en --[testif]-- probe
```

## 2 Pins

The top cell `frontend` has the pins below, in the order of its subcircuit.

| Pin | Type | Function |
|---|---|---|
| rf | input | antenna feed against vss, at 915 MHz |
| vss | ground | antenna return and substrate |
| vraw | supply | raw rail, held at or below 1.95 V by the limiter and forced by the tester (1.3 to 1.95 V) in test mode |
| vreg | output | regulated rail of the tag, 1.14 to 1.26 V at 3 uA |
| vref | input | 0.6 V reference from the die's bandgap |
| vref_ok | input | the bandgap's ready flag at vraw level, which holds the reset asserted while low. It must fall once vraw drops below 1.0 V, since the reset follows a fast brown-out through it. With the flag held high, a 4 us fall of vraw to 0 V leaves the reset released while vreg falls through 0.90 V (failing) |
| por_n | output | reset of the tag's logic at vreg level, low until vreg passes the release level |
| test_clk | input | tester strobe at vreg level, with a weak pull-down |
| test_data | input | serial unlock key and commands at vreg level, with a weak pull-down |
| probe | output | probe pad, driven by the channel chosen in test mode |
| sel0 | input | probe channel, lower bit, from the test-mode controller |
| sel1 | input | probe channel, upper bit, from the test-mode controller |
| load_en | input | test load on vreg, from the test-mode controller |

## 3 Operating conditions

The design is specified at the three corners below. A corner's vdd is the raw rail wherever a bench forces it, as the tester does in test mode, while benches fed by the antenna set their own raw rail.

| Corner | Process | Resistors and capacitors | Temperature (C) | vdd (V) | vref (V) |
|---|---|---|---|---|---|
| tt | tt | typical | 27 | 1.6 | 0.6 |
| ss_cold | ss | high | -40 | 1.3 | 0.6 |
| ff_hot | ff | low | 105 | 1.95 | 0.6 |

The bench antenna is a Thevenin source behind a series resistor and an inductor of Q 30. It is conjugate-matched to the extracted core at the typical corner at -18.01 dBm available and held fixed over the corners. The tag's load on vreg is 3 uA and 10 pF, with the logic's leakage, and every figure holds for that load.

## 4 Electrical characteristics

Every figure in this section comes from the sign-off run named at the top. Worst is the figure nearest its limit over the corners and conditions, Where names that corner and condition. Extracted core marks whole-circuit benches, which simulate the extracted multiplier and limiter with the other cells as schematics with estimated wire loads. Extracted marks a drawn block alone, schematic marks benches without a drawn block, model marks the Verilog-A model fitted at the corner, model against extracted core marks its comparison with the transistors, RTL marks the controller's bench in Icarus and routed layout marks the controller after the OpenROAD flow. Mismatch rows give the 3-sigma bounds of their samples.

### 4.1 Rows of the specification

The specification's rows are listed below.

| Row | Parameter | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| vreg_typical | Regulated rail at -6 dBm available and 3 uA, typical | 1.14 to 1.26 | 1.197 | V | tt iload=3e-06 pav_dbm=-6.0 | extracted core | met |
| vreg | Regulated rail at -6 dBm available and 3 uA, untrimmed | 1.14 to 1.26 | 1.194 | V | ss_cold iload=3e-06 pav_dbm=-6.0 | extracted core | met |
| por_released | Reset released at -6 dBm available and 3 uA (por_n level) | at least 1 | 1.194 | V | ss_cold iload=3e-06 pav_dbm=-6.0 | extracted core | met |
| vraw_limit | Highest raw rail from RF onset at +10 dBm available, no load | at most 1.95 | 1.821 | V | ss_cold iload=0.0 pav_dbm=10.0 | extracted core | met |
| efficiency | Output power over available power at the lowest input holding 1.14 V at 3 uA | at least 3 | 20.23 | % | tt | extracted core | met |
| sensitivity | Lowest available power holding 1.14 V at 3 uA | at most -10 | -17.72 | dBm | tt | extracted core | met (stretch) |
| por_release | Regulated rail at which the reset is released, untrimmed | 1 to 1.1 | 1.058 | V | ss_cold | schematic | met |
| por_hysteresis | Release level less re-assertion level | at least 40 | 67.72 | mV | ss_cold | schematic | met |
| por_release_mismatch | Reset release level over mismatch | 1 to 1.1 | 1.090 | V | tt, 3sigma of 30 samples | schematic | met |
| por_hysteresis_mismatch | Reset hysteresis over mismatch | at least 40 | 66.64 | mV | tt, 3sigma of 30 samples | schematic | met |
| quiescent | Regulator and reset current, raw rail forced to 1.4 V, no load | at most 1.5 | 1.472 | uA | tt vdd=1.4 | schematic | met |
| vreg_mismatch | Regulated rail at the corner's raw rail and 3 uA over mismatch | 1.14 to 1.26 | 1.159 | V | tt, 3sigma of 30 samples | schematic | met |
| regulator_stability | Regulator loop phase margin | at least 45 | 56.62 | deg | ff_hot iload=0.0 | schematic | met |
| limiter_stability | Limiter loop phase margin | at least 45 | 52.56 | deg | ff_hot ishunt=1e-05 | extracted | met |
| startup_regulator | Regulated rail after a raw-rail ramp, 3 uA | 1.14 to 1.26 | 1.188 | V | ff_hot tramp=1e-06 | schematic | met |
| startup_reset | Reset released after a raw-rail ramp (por_n level) | at least 1 | 1.188 | V | ff_hot tramp=1e-06 | schematic | met |
| probe_accuracy | Probe pad less raw rail, into 1 Mohm and 10 pF, RF off | at most 15 | 2.103 | mV | ss_cold vdd=1.3 | extracted core | met |
| model_agreement | Model raw rail against transistors at -6 dBm and 3 uA | at most 5 | 0.0114 | % | ff_hot | model against extracted core | met |
| startup_rail | RF onset at -6 dBm to regulated rail at 1.14 V, on the model | at most 10 | 5.098 | us | tt | model | met |
| startup_release | RF onset at -6 dBm to reset release, on the model | at most 10 | 4.194 | us | ff_hot | model | met |
| logic_bench | Failed checks in the self-checking bench | at most 0 | 0 |  | tt | RTL | met |
| logic_reset | Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | RTL | met |
| logic_setup_slack | Worst setup slack, slow and fast, 5% derate | at least 0 | 690.3 | ns | tt | routed layout | met |
| logic_hold_slack | Worst hold slack, slow and fast, 5% derate | at least 0 | 0.2210 | ns | tt | routed layout | met |
| logic_route | Routing and antenna violations after detailed route | at most 0 | 0 |  | tt | routed layout | met |

model_agreement compares the settled raw rails at -6 dBm, where the model's rail and the transistors' both sit on the limiter's clamp, and the model's clamp is fitted to the same extracted limiter, so its figure is small for that reason. The multiplier's own agreement is the design row model_held_current below.

regulator_stability opens the regulator's loop at the pass device's gate, which the amplifier loop and the compensation loop both pass through, and reads the loop gain from a voltage and a current injection there. Its figure is the worst of vraw at 1.3 V, the corner's vdd and 1.95 V, with 10 pF and the logic's leakage on vreg.

### 4.2 Rows of the design

The design adds the rows below on device stress, the limiter's clamp, the reset's edges, load and power steps and the test interface.

| Row | Parameter | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| vraw_step_limit | Highest raw rail after a step from -6 dBm to +10 dBm while the tag runs | at most 1.95 | 1.970 | V | ss_cold iload=3e-06 pav_dbm=10.0 | extracted core | missed (section 11) |
| step_device_stress | Largest voltage across any multiplier device after the step to +10 dBm | at most 3.6 | 3.156 | V | ss_cold iload=3e-06 pav_dbm=10.0 | extracted core | met |
| reader_vraw | Highest raw rail from a reader's 2 us low to the end of the run, +10 dBm | at most 1.95 | 1.883 | V | ss_cold iload=3e-06 pav_dbm=10.0 | extracted core | met |
| reader_device_stress | Largest voltage across any multiplier device after a reader's 2 us low, +10 dBm | at most 3.6 | 3.063 | V | ss_cold iload=3e-06 pav_dbm=10.0 | extracted core | met |
| reader_vreg_low | Lowest vreg through a reader's 2 us low and after the carrier's return | at least 1.14 | 0.7243 | V | ff_hot iload=3e-06 pav_dbm=10.0 | extracted core | missed (section 11) |
| reader_vreg_high | Highest vreg through a reader's 2 us low and after the carrier's return | at most 1.26 | 1.247 | V | tt iload=3e-06 pav_dbm=10.0 | extracted core | met |
| reader_reset | Lowest por_n over vreg through a reader's 2 us low; a reset reads below one half | at least 0.5 | -0.0000 |  | ff_hot iload=3e-06 pav_dbm=10.0 | extracted core | missed (section 11) |
| device_stress | Largest voltage across any multiplier device from RF onset at +10 dBm | at most 3.6 | 2.998 | V | ss_cold iload=0.0 pav_dbm=10.0 | extracted core | met |
| rf_peak | Peak rf pad voltage from RF onset at +10 dBm | at most 3.6 | 1.969 | V | ff_hot iload=0.0 pav_dbm=10.0 | extracted core | met |
| clamp_low_current | Limiter clamp voltage at 1 uA, above the regulator's need | at least 1.27 | 1.361 | V | ff_hot | extracted | met |
| clamp_high_current | Limiter clamp voltage at 1 mA | at most 1.85 | 1.822 | V | ss_cold | extracted | met |
| clamp_low_mismatch | Limiter clamp voltage at 1 uA over mismatch | at least 1.27 | 1.590 | V | tt, 3sigma of 30 samples | extracted | met |
| clamp_high_mismatch | Limiter clamp voltage at 1 mA over mismatch | at most 1.85 | 1.623 | V | tt, 3sigma of 30 samples | extracted | met |
| limiter_tester_current | Limiter current with the raw rail forced to 1.95 V | at most 20 | 14.70 | mA | ff_hot | extracted | met |
| limstep_peak | Highest raw rail after a 1 ns step from the -6 dBm surplus to the multiplier's current at +10 dBm, from the clamp and from 0.3 V below the knee | at most 1.95 | 2.057 | V | ss_cold disarm=0.3 istep=0.005 | extracted | missed (section 11) |
| por_reassertion | Regulated rail at which the reset is asserted again | at least 0.9 | 0.9691 | V | ff_hot | schematic | met |
| reset_while_low | Highest por_n while vreg is below 1.00 V, raw-rail ramp | at most 0.1 | 0.0040 | V | tt tramp=1e-06 | schematic | met |
| reset_reference_late | Highest por_n while vreg is below 1.00 V, reference rising late | at most 0.1 | 0.0039 | V | ss_cold tramp=1e-06 vref_late=1 | schematic | met |
| vreg_overshoot | Highest vreg after reset release, soft source of 1 V/us behind 30 kohm | at most 1.26 | 1.201 | V | ss_cold tramp=1e-06 | schematic | met |
| test_load_on | Test load current when switched on | 2.85 to 3.15 | 3.023 | uA | tt vdd=1.95 | extracted core | met |
| test_load_mismatch | Test load current when switched on, over mismatch | 2.85 to 3.15 | 3.028 | uA | tt vdd=1.3, 3sigma of 30 samples | schematic | met |
| test_load_off | Test load current when switched off again | at most 10 | 0.7442 | nA | ff_hot vdd=1.3 | extracted core | met |
| probe_vreg_low | Lowest vreg while the probe reads it, from a pad at vraw and a discharged pad | at least 1.14 | 1.181 | V | ff_hot vdd=1.3 | extracted core | met |
| probe_vreg_high | Highest vreg while the probe reads it, from a pad at vraw and a discharged pad | at most 1.26 | 1.197 | V | ss_cold vdd=1.3 | extracted core | met |
| probe_vreg_err | Probe against vreg at the end of each vreg read | at most 15 | 3.786 | mV | ss_cold vdd=1.3 | extracted core | met |
| probe_reset | Lowest por_n while the probe reads vreg | at least 1 | 1.181 | V | ff_hot vdd=1.3 | extracted core | met |
| probe_stability | Phase margin of the probe buffer reading vreg, into 1 Mohm and the pad or a probe card | at least 45 | 53.33 | deg | ff_hot cpad=6e-11 vdd=1.95 | schematic | met |
| brownout_reset | Highest por_n from vreg's fall through 0.90 V to its rise through 1.00 V, raw rail sagging from the clamp to 0.6 or 0.8 V, with vref_ok falling as vraw passes 1.0 V | at most 0.1 | 0.0004 | V | ff_hot tsag=4e-06 vlow=0.6 | schematic | met |
| brownout_release | por_n at the end of the run, 40 us after the raw rail is back at 1.25 V | at least 1 | 1.172 | V | ff_hot tsag=4e-06 vlow=0.6 | schematic | met |
| brownout_vreg | vreg at the end of the run, 40 us after the raw rail is back at 1.25 V | 1.14 to 1.26 | 1.172 | V | ff_hot tsag=4e-06 vlow=0.6 | schematic | met |
| linestep_high | Highest vreg after vraw is ramped from 1.1 to 1.95 V at 2 V/us behind the multiplier's output resistance | at most 1.26 | 1.233 | V | ss_cold | schematic | met |
| linestep_low | Lowest vreg after its first rise through 1.14 V on that ramp | at least 1.14 | 1.141 | V | ss_cold | schematic | met |
| linefall_low | Lowest vreg through a 2 us fall of the raw rail from the clamp to 1.20 V and after its return | at least 1.14 | 1.111 | V | ss_cold iret=4.5e-05 | schematic | missed (section 11) |
| linefall_high | Highest vreg through that fall and after the return by the multiplier's current | at most 1.26 | 1.252 | V | tt iret=0.005 | schematic | met |
| linefall_reset | Lowest por_n over vreg through that fall and after the return | at least 0.5 | 0.9981 |  | ss_cold iret=0.005 | schematic | met |
| vreg_light_load | Highest vreg from reset release to the load step, no load, 10 us raw-rail ramp | at most 1.26 | 1.230 | V | ff_hot vdd=1.95 | schematic | met |
| vreg_step_on | Lowest vreg after a 3 uA load step from no load | at least 1.14 | 1.127 | V | ff_hot vdd=1.95 | schematic | missed (section 11) |
| vreg_step_off | Highest vreg after the 3 uA load is removed | at most 1.26 | 1.249 | V | ss_cold vdd=1.3 | schematic | met |
| reset_through_step | Lowest por_n from the 3 uA load step to the end of the run | at least 1 | 1.127 | V | ff_hot vdd=1.95 | schematic | met |
| regulator_stability_mismatch | Regulator loop phase margin over mismatch | at least 45 | 52.78 | deg | ss_cold iload=3e-06, 3sigma of 30 samples | schematic | met |
| vreg_mismatch_corners | Regulated rail over mismatch at the cold and hot corners, 3 uA | 1.14 to 1.26 | 1.151 | V | ff_hot, 3sigma of 30 samples | schematic | met |
| onset_vreg_high | Highest vreg from reset release, RF onset at -6 dBm and 3 uA | at most 1.26 | 1.238 | V | ss_cold | extracted core | met |
| onset_vreg_low | Lowest vreg once it first reaches 1.14 V, RF onset at -6 dBm and 3 uA | at least 1.14 | 1.140 | V | tt | extracted core | met |
| model_held_current | Multiplier current into a held 1.2 V at -10 dBm, model against the extracted multiplier | at most 5 | 3.843 | % | tt | model against extracted core | met |
| model_rail_time | Model against transistors, RF onset at -6 dBm to vreg at 1.14 V | at most 2 | 1.129 | us | tt | model against extracted core | met |
| model_release_time | Model against transistors, RF onset at -6 dBm to reset release | at most 2 | 0.9683 | us | ff_hot | model against extracted core | met |
| return_loss | Core against the bench antenna's conjugate at the sensitivity point | at least 10 | 49.16 | dB | tt | extracted core | met (stretch) |

## 5 Typical characteristics

The rails and the efficiency against available power come from the model, fitted at each corner by `make model`. The efficiency is the tag's load power (vreg at 3 uA) over the available power, and it is given only where vreg holds 1.14 V. The multiplier's DC power into vraw, over the same available power, includes the shunt's current and is given beside it. The table below gives the lowest available power that holds vreg at 1.14 V, the rails, the efficiency and the DC power into vraw at -6 dBm, and each corner's peak efficiency.

| Corner | Lowest power for 1.14 V (dBm) | vraw at -6 dBm (V) | vreg at -6 dBm (V) | Efficiency at -6 dBm (%) | DC power into vraw at -6 dBm (%) | Peak efficiency (%) | Peak at (dBm) |
|---|---|---|---|---|---|---|---|
| tt | -17.59 | 1.606 | 1.193 | 1.425 | 25.44 | 17.94 | -17 |
| ss_cold | -19.15 | 1.820 | 1.181 | 1.410 | 32.20 | 28.14 | -19 |
| ff_hot | -12.36 | 1.364 | 1.185 | 1.415 | 15.37 | 5.634 | -12 |

On transistors, with the extracted core at the typical corner, the efficiency row reads 20.23% and the sensitivity row -17.72 dBm.

The model's multiplier is fitted over the rf amplitudes of the sensitivity and -6 dBm points, so its curves above about -6 dBm extrapolate the fit, and there its delivered current and efficiency read high against the extracted multiplier. The raw rail there sits on the limiter, whose fitted clamp does not depend on the multiplier.

![Figure 1](datasheet_rails.png)

*Figure 1. vraw (solid) and vreg (dashed) against available power at tt, ss_cold and ff_hot, from the model (build/model/sweep_CORNER.csv, `make model`).*

![Figure 2](datasheet_efficiency.png)

*Figure 2. Efficiency (solid, where vreg holds 1.14 V) and the multiplier's DC power into vraw, shunt included (dashed), over available power at tt, ss_cold and ff_hot, from the model (build/model/sweep_CORNER.csv, `make model`).*

## 6 Start-up and power-on reset

The regulator's divider is fixed, so the regulator regulates while the reset is still asserted. The reset comparator compares a tap of that divider with vref, and its hysteresis comes from a second input device that its own output switches in. The reset stays asserted while vref_ok is low, and its vraw-level copy holds the level shifters and the test load off while vreg is low.

Over the corners the reset is released at 1.045 to 1.058 V and asserted again at 0.9691 to 0.9903 V, with a hysteresis of 67.72 to 76.29 mV, on the schematic. Over mismatch at the typical corner the release level lies within 1.026 to 1.090 V at 3 sigma. While vreg is low, por_n stays at or below 0.0040 V (tt tramp=1e-06). After a raw-rail ramp vreg settles at 1.188 to 1.197 V and overshoots to at most 1.201 V (ss_cold tramp=1e-06) from the startup bench's soft source of 1 V/us behind 30 kohm. On a 1 us forced ramp vreg follows vraw above 1.26 V after the reset's release (failing).

![Figure 3](datasheet_reset.png)

*Figure 3. por_n against vreg as the raw rail is ramped up and back down at tt, schematic (bench por of the sign-off run). In this run the reset is released at 1.056 V and asserted again at 0.9820 V.*

From RF onset at -6 dBm with 3 uA on vreg, every node starts empty and the reset is asserted. Once vreg has reached 1.14 V it stays between 1.140 V and 1.238 V at tt, ss_cold and ff_hot with 10 pF on vreg. With no capacitance or with 30 pF on vreg it falls below 1.14 V again at ss_cold, and with none the reset is released twice. With fast transistors at -40 C it falls well below 1.14 V after the reset's release while vraw is still rising, before it settles (failing). The specification's start-up times are judged on the model, where the time to the rail reads 5.098 us (tt) and the time to release 4.194 us (ff_hot).

![Figure 4](datasheet_onset.png)

*Figure 4. vraw, vreg and por_n from RF onset at -6 dBm and 3 uA at tt, extracted core (the onset deck in bench agreement of the sign-off run). In this run vreg reaches 1.14 V after 3.969 us and the reset is released after 3.676 us.*

## 7 Limiter and overdrive

The limiter senses vraw through a PMOS diode into a resistor pull-down and drives a wide NMOS shunt through two bias-free inverters on vraw, with a capacitor that carries a fast rise of vraw to the shunt. It needs no bias current, so it clamps from the first cycle of RF.

Fed by a current, the limiter clamps at 1.361 to 1.819 V at the low end of its current range and 1.369 to 1.822 V at the high end over the corners (clamp_low_current and clamp_high_current in section 4.2), and draws at most 14.70 mA (ff_hot) when the tester forces the raw rail. From RF onset at +10 dBm, in a run that lasts until the raw rail has settled on the clamp, the raw rail peaks at 1.821 V (ss_cold iload=0.0 pav_dbm=10.0), the rf pad at 1.969 V (ff_hot iload=0.0 pav_dbm=10.0) and the largest voltage across a multiplier device at 2.998 V (ss_cold iload=0.0 pav_dbm=10.0).

A step of available power while the tag runs sets the limiter's hardest case. After the step from -6 dBm, with the raw rail started 0.1 V below the corner's clamp at 1 uA, it peaks at 1.970 V (ss_cold iload=3e-06 pav_dbm=10.0), and the limiter alone on the storage capacitor peaks at 2.057 V (ss_cold disarm=0.3 istep=0.005) after a current step. Device stress after the step reaches 3.156 V (ss_cold iload=3e-06 pav_dbm=10.0).

## 8 Reader's field

A reader talks to its tags by dropping its carrier (EPC UHF Gen2, ISO/IEC 18000-63: lows of 80 to 100% depth, 2 to 13 us wide, with edges down to nanoseconds). Through a low the raw rail carries the load, the front end's own draw and the multiplier's reverse leakage on its storage alone, and on the carrier's return the multiplier charges it at up to a few milliamperes.

The sign-off run puts one 100% low of 2 us with 20 ns edges into a settled tag with 3 uA on vreg (bench reader). From the low to the end of the run vreg stays above 0.7243 V (ff_hot iload=3e-06 pav_dbm=10.0) and below 1.247 V (tt iload=3e-06 pav_dbm=10.0), and por_n over vreg stays above -0.0000 (ff_hot iload=3e-06 pav_dbm=10.0), where a reset reads below one half. At +10 dBm the raw rail peaks at 1.883 V (ss_cold iload=3e-06 pav_dbm=10.0) and the largest voltage across a multiplier device at 3.063 V (ss_cold iload=3e-06 pav_dbm=10.0).

The longest low at Tari 6.25 us (3.3 us) and the longest at Tari 25 us (13.1 us, which also stands for the 12.5 us delimiter) are run outside CI by `make reader` at 90% depth, where the carrier keeps a hundredth of its power. The table below is doc/ridethrough.csv, written by python3 -m daelix.ridethrough from those runs on commit d9920ad, and lists every case, failures included.

| Corner | Low (us) | Depth | Available (dBm) | Highest vraw (V) | Lowest vreg (V) | Highest vreg (V) | Reset held | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 3.3 | 0.9 | 10 | 1.666 | 1.161 | 1.216 | yes | rides through |
| ss_cold | 3.3 | 0.9 | 10 | 1.866 | 1.178 | 1.202 | yes | rides through |
| ff_hot | 3.3 | 0.9 | 10 | 1.429 | 1.006 | 1.212 | no | vreg below 1.14 V, reset asserted |
| tt | 13.1 | 0.9 | 10 | n/a | n/a | n/a | n/a | no figure, the run stopped |
| ss_cold | 13.1 | 0.9 | 10 | n/a | n/a | n/a | n/a | no figure, the run stopped |
| ff_hot | 13.1 | 0.9 | 10 | n/a | n/a | n/a | n/a | no figure, the run stopped |

## 9 Test mode

Test mode is entered with the RF off and the raw rail forced by the tester. After por_n rises and at least 4 idle clocks, the controller shifts test_data in on each rising edge of test_clk, most significant bit first, and the 16-bit key A5C3 (hex) enters test mode. Each command that follows is a start bit (high) followed by sel[1], sel[0] and load_en, and idle zeros between commands keep the decoder in step. Only por_n leaves test mode. The reset is asserted asynchronously and released through a synchroniser of 2 flip-flops on test_clk.

The probe channels are selected as follows.

| sel | Probe channel |
|---|---|
| 0 | every switch open |
| 1 | vraw |
| 2 | vreg |
| 3 | vss (probe offset) |

Into the tester's load the probe reads the raw rail within 2.103 mV (ss_cold vdd=1.3) and vreg within 3.786 mV (ss_cold vdd=1.3). The vreg channel is buffered from vraw, so vreg stays between 1.181 V and 1.197 V while it is read and por_n stays at or above 1.181 V (ff_hot vdd=1.3). The test load draws 2.991 to 3.023 uA when on, and 0.7442 nA (ff_hot vdd=1.3) when off again. Over mismatch the load reads 3.006 to 3.028 uA at 3 sigma.

The controller runs from vreg, 1.14 to 1.26 V, below the 1.28 V of the slowest Liberty of sky130_fd_sc_hd (ss_n40C_1v28). In the transistor benches it runs as RTL in a co-simulation. Its self-checking bench reports 0 failed checks and 0 unknown outputs after reset in Icarus.

The controller is placed and routed by the stock OpenROAD flow on sky130hd (flow/run.sh, `make testmode`) and timed on the routed design at ss_n40C_1v28 and the fastest low-voltage Liberty with a 5% derate. The 1 us period of test_clk leaves a worst setup slack of 690.3 ns, the worst hold slack is 0.2210 ns, and the routed design has 0 routing and antenna violations. The kit has no Liberty of sky130_fd_sc_hd below 1.28 V, so the range of vreg is not timed. The setup slack at 1.28 V is the margin that must cover the slower cells at 1.14 V.

## 10 Layout

The multiplier and the limiter are drawn by one Magic Tcl script each with the kit's device generators. Each is checked alone by its own configuration (DRC, LVS and capacitance-only extraction), and every whole-circuit row simulates their extracted netlists. The pictures were written by layout/snapshot.py (`make layout`) from the scripts' GDS.

![Figure 5](multiplier_layout.png)

*Figure 5. Multiplier layout, from its GDS.*

![Figure 6](limiter_layout.png)

*Figure 6. Limiter layout, from its GDS.*

## 11 Limits not met

The items below are missed in the run or not built yet, and stand in signoff/pending with their best figures.

| Item | Best figure or state |
|---|---|
| frontend:spec:limstep_peak | 2.057 V at ss_cold on the extracted limiter and 120 pF, worst of 2 and 5 mA from the clamp and from 0.3 V below the knee (tt 1.859 V, ff_hot 1.628 V met); the armed response sits 0.18 to 0.24 V above the ss_cold knee of 1.82 V; the attempts (a slope-triggered surge shunt, a capacitor into the sense node, a wider trip device, a doubled shunt, a shorter second inverter, the hold returned to vraw) are recorded in the failure notes, and a smaller sense capacitor raised it to 2.103 V |
| frontend:spec:vraw_step_limit | 1.969 V at ss_cold after the step to +10 dBm from 0.1 V below that corner's 1.819 V clamp at 1 uA (clean-clone run of 914c996; tt 1.768 V and ff_hot 1.533 V met); the limiter's armed response overshoots the knee by 0.15 V, the cause of limstep_peak, whose attempts are recorded in the failure notes; from a start of 1.40 V the same bench read 1.900 V |
| frontend:spec:vreg_step_on | 1.127 V at ff_hot and vraw 1.95 V (tt 1.127 V, ss_cold 1.132 V, all at 1.95 V) with the current-buffer regulator, its 1.5 pF capacitor and the 150 kohm lead resistor under CX (1.110 V without that resistor, 1.125 V with a 3 pF capacitor, 1.128 V with the Miller regulator); the attempts are recorded in the failure notes, and the quiescent row leaves no room to raise the pass device's idle current |
| crossing_limiter_stability | limiter phase margin at 10 uA of 33.98 deg at fs_cold and 41.1 deg at ss_low_rc on the extracted limiter; a 30 x 30 um holding capacitor gave 52.6 and 47.4 deg but kept vreg from reaching 1.14 V within 4 us of RF onset at ss_cold, so it was not kept; figures from the crossing runs of the limiter before its hold was returned to vraw, not rerun on the present limiter |
| frontend:spec:reader_vreg_low | 0.724 V at ff_hot and +10 dBm (1.088 V at -6 dBm on the regulator without the lead resistor), while tt reads 1.144 V at +10 dBm and ss_cold was met at both levels; at ff_hot the rail itself falls in the low, 8.3 uA of it the multiplier's native devices leaking back, and after the +10 dBm return the limiter's sense capacitor pulls the held node down and holds vraw near 1.0 V |
| frontend:spec:reader_reset | at ff_hot and +10 dBm vreg falls to 0.72 V in the low and the reset asserts, as a brown-out at that rate must; it follows reader_vreg_low |
| frontend:spec:linefall_low | 1.112 V at ss_cold on the 45 uA return with the 150 kohm lead resistor under CX (1.114 V without it, 1.132 V with a 3 pF capacitor, 0.685 V with the Miller regulator); the attempts are recorded in the failure notes |
| crossing_limiter_clamp | clamp 1.856 V at 1 mA at ss_low_rc and 1.211 V at 1 uA at ff_high_rc: the pull-down resistor's spread widens the knee's spread to 0.645 V against the 0.58 V window; figures from the crossing runs of the limiter before its hold was returned to vraw, not rerun on the present limiter |
| crossing_limstep | limstep peak 2.030 V at sf_cold and 2.128 V at ss_low_rc, the same cause as limstep_peak; figures from the crossing runs of the limiter before its hold was returned to vraw, not rerun on the present limiter |
| crossing_vreg_step_on | vreg after the 3 uA step 1.122 to 1.138 V at every crossing, the same cause as vreg_step_on; figures from the crossing runs of the Miller regulator, not rerun on the current-buffer regulator |
| crossing_test_load | the test load reads 2.24 uA (ff_high_rc) to 3.96 uA (ss_low_rc) at the crossings, since the resistor's spread and the bias current's cancel only when process and passives move together; at fs_hot its block bench stalled on time steps and was stopped after 16 CPU minutes with no figure; of the three attempts at the test load recorded in the failure notes, the plain resistor misses the locked corners, the fed-back mirror misses at vraw 1.3 V, and the split resistor kept here misses at the crossings, and no attempt was made at the crossings themselves |
| limiter_fast_path_fault | no planted fault aims at the limiter's new sense capacitor yet: the surge cell's trigger fault went with the surge cell, and a fault on the 0.8 pF from vraw to the sense node can only be judged once limstep_peak passes at ss_cold |
