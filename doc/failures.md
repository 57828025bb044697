# Design failures

Each note gives what failed, its cause and its fix.

## Multiplier and sizing

1. The reference's closed form of the first-harmonic current (Bergeret et al., Modeling and Design of CMOS UHF Voltage Multiplier for RFID, Section II, equation 10) as printed gives efficiencies above one at small conduction angles. Integrating its equation 8 gives 2 pi in the denominator, not 4 pi. The sizing uses the integral, and a test holds it to quadrature.
2. Sized at the lowest input power (3/0.9 um native diodes, two stages), the multiplier saw 4.6 V reverse on its first diode at +10 dBm, because the square law overstates the current at high drive. Sizes were held to 0.75 of the rating, which gave 7/0.9 um. The overdrive stress stayed over the rating (note 35).
3. Native diodes with bulks on their sources delivered negative current, from reverse leakage. Bulks went to vss, where body effect cuts the leakage.
4. In the diode characterisation a negative sweep forward-biased the drain junction and read milliamperes. Reverse copies now put gate, source and bulk on the anode.

## Limiter

5. The limiter without gain had a soft knee of about 0.4 V from 50 nA to 1 mA, and its thresholds spread by about 1.3 V over the corners, so it missed both the ss_cold clamp and the ff_hot leakage. It was redesigned as a five-device NMOS sense chain into an inverting gain stage that drives a PMOS shunt. The limloop bench then gave 1.40 to 1.73 V at 1 uA and 1.55 to 1.79 V at 1 mA over the three corners.

## Bias, regulator and reset

6. pfet_01v8 needs 1.08 V at 25 nA at ss_cold, so the bias and comparators could not run from 1.0 V. Their mirrors use pfet_01v8_lvt (0.66 V).
7. A start-up leaker gated by the reference's own NMOS gate stalled at ss_cold, where that gate reached 0.4 V at 10 pA and shut the leaker off. The leaker is now switched off by a mirror-driven latch node with a hold capacitor.
8. A 32-device leaker of L 20 um charged its own gate capacitance in about 100 us and the reference never started. A short four-device LVT stack replaced it.
9. Narrow devices in the overshoot comparator (W 0.5 and 0.75 um) made it fire at rest and pulled vreg to 1.168 V. A W 2 / L 6 copy and a unit sink fixed it.
10. The regulator had 31 degrees of phase margin at no load, because 0.25 uA through the pass device put the output pole near crossover. A 300 kohm nulling resistor in series with the Miller capacitor gave at least 68 degrees.
11. Forcing the pass gate low in reset made the OTA's reference-side input conduct backwards, which fired the overshoot path into the pull-down (a 14 uA crowbar at ff_hot, and no release). The overshoot path is held off while por_h is high.
12. A diode-stack clamp on the pass gate collapsed below a raw rail of about 1.6 V and pinned the gate at 0.55 V. It was removed.
13. At ss_cold the tap settled over microseconds after the switch opened while vreg sagged 30 mV, so the reset re-asserted early (18 mV hysteresis). The pass device went from W 40 to W 100 um (48 mV).
14. A measure named vreg shadowed the node vector in ngspice and corrupted later measures. Figures are now echoed from other names.
15. At ss_cold with a 1 us raw-rail ramp, vreg followed vraw to 1.30 V in reset, then fell below 1.0 V after release with por_n already high. The regulator now regulates in reset (note 26), so vreg no longer runs up to vraw, and the startup bench reads at most 3.3 mV on por_n while vreg is under 1.00 V.

## Test interface and controller

16. Devices of L 20 um gave NaN currents at ss and -40 C with zero bias, and the transient operating point failed. Lengths are kept at 16 um or below, with longer devices made as series stacks.
17. An NMOS-only switch in the reference branch of the test load could not pass 100 nA at ss_cold and gave a 0.40 uA load. A transmission gate replaced it.
18. A long PMOS load switch biased from vraw passed only 1.1 uA at tt. A 2/0.15 um PMOS on a vreg well replaced it.
19. With a 1 ps time unit, the co-simulated controller reported time reversal when ngspice stepped back, which voided the run. The co-simulation image runs on 100 ns ticks.
20. The pin pull-downs drew 537 nA at 1.2 V with two devices in series. Four in series draw 265 nA.
21. Icarus reports a concatenation passed to $isunknown as unknown, which gave false failures in the logic testbench. The testbench passes a variable.
22. A full-width standard-threshold stand-in for the controller's leakage drew 5.9 uA at ff_hot, about 360 times the kit cells' own figure. The stand-in uses pfet_01v8_hvt, as the cells do.

## Benches

23. The testmode bench stopped with a time step too small at ff_hot and 1.3 V, in the test load's series diode stack, as the load switched on. The deck runs at reltol 1e-3, which leaves about 1 mV of resolution on the probe figure.
24. The rf deck lacked `set num_threads=1`, so ngspice ran on two threads and the CPU time per RF microsecond was misread. Every deck now sets it.
25. With vraw forced from 0 to 1.95 V in 10 us, vreg followed vraw to 1.92 V because the pass gate slewed at about 40 mV/us. The gate then overshot, vreg sagged below the release level, and test mode was lost before the load frame. The regulator rework of notes 26 and 43 fixed it, and the testmode bench now reads the probe and the load at every corner and both raw-rail levels.

## Regulator slew and reset, second pass

26. A 0 V clamp on the Miller node in reset let vreg follow vraw up to the release, and the 0.25 uA OTA then slewed the pass gate at 25 mV/us, so vreg peaked at 1.40 V. The clamp was removed, the divider was made fixed so that the regulator targets 1.2 V in reset too, and slew boosts act on the Miller node.
27. A boost into the pass gate itself hit a 0.3 pF node behind 300 kohm, so 5 uA moved the gate by 1.5 V at once and switched the pass device hard. The boost drives the Miller node instead.
28. Any boost current ends up in vreg, so a lift above about 1.5 uA drove vreg above vraw (2.1 V at ff_hot). The lift is limited to 1.2 uA and stopped by an LVT diode once the pass device is off.
29. LVT mirrors in the boost leaked 94 nA into the Miller node at ff_hot and gave vreg 1.151 V at rest. They are standard-VT now.
30. A W 20 mirror against W 1 gave a ratio of 5, not 20, because the widths fall in different model bins. Mirrors use equal fingers.
31. nfet_01v8 of W 4.2, nf 10 and L 0.5 has no model bin in ngspice. Nine and eleven fingers are used.
32. An 8 uA pull-down drove the pass gate fully on in dropout, so vreg overshot a slowly rising raw rail by 0.1 V. It was cut to about 0.7 uA.
33. Reset taps chosen by NMOS switches at 0.6 V had no gate drive at vraw 1.05 V and delayed the release to 1.086 V (1.114 V at 3 sigma). Switched resistors to the rails chattered at ff_hot. The hysteresis now comes from a second input device in the comparator, switched in by its output.
34. Default-on stacks of L 20 stopped the solver (time step too small at vraw 0.27 V) in 4 of 30 mismatch samples at ff_hot. Stacks of eight L 15 devices replaced them.

## Overdrive

35. With 7 um upper diodes the last pump node reached 4.43 V against the substrate at +10 dBm, because about 2.2 mA per stage through the upper diode adds its forward drop to the raw rail, which the reverse-voltage model missed. The sizing now models the node peak, and 16 um upper diodes give 3.23 to 3.33 V over the corners.
36. At RF onset the limiter's shunt gate rose with vraw faster than the sense chain followed, so vraw overshot to 2.08 V at ss_cold. A 2 pF gate capacitor and a wider gain device bring it to 1.91 V.
37. From all-zero nodes at ff_hot, the first 27.3 ps step stalled (time step too small in the reset comparator). The overdrive deck takes a 1 ps first step.
38. An overdrive deck read its end time as the last element of the time vector, which held garbage after an aborted run. It reads vecmax(time) from a preset zero and exits non-zero when the run stops short.

## Efficiency search and match

39. A first trial 0.002 uA below the threshold, with only the zero-power point on the other side, gave a secant step of 0.0004 dB. The search now stops on a trial within 1% of the load and takes the secant estimate.
40. A free-running confirmation whose pumps started from their operating point lost 12 to 20 mV of vraw in the first 100 ns, and the 0.1 dB surplus needed about 5 us to win it back, so a 3 us run read vreg 1.133 V at a power that holds. The confirmation starts with the pump nodes at the nearest trial's mean voltages.
41. A waveform left from an earlier run could be read as a new one when ngspice failed. Each run deletes its output first.
42. The match against the first bench antenna (1383 ohm, 349 nH) gave only 5.5 dB of return loss at the threshold. The alternating match and power search converged in two rounds on 798 ohm and 556 nH.

## Light load and load steps

43. With no load, vreg rose above vraw (1.33 to 1.39 V at ss_cold and 1.3 V) after a forced ramp, because the OTA's tail and the lift current fed to the Miller node flowed through the Miller capacitor into vreg while the pass gate slewed off, and only the divider discharged vreg. A sink on vreg, driven by the lift's limited current, takes up to about 6 uA off vreg during such transients.
44. A 3 uA step after that rise dropped vreg to 0.66 V and asserted the reset, because the pass gate had slewed to its rail, so test mode was lost in the testmode bench at ss_cold. Note 43 fixed it.
45. At ss_cold on a 10 us ramp the bias started only at vraw 1.23 V, because its start-up leaker stack (L 20 um) was too weak. The stack was shortened to L 8 um.
46. vfb lagged vreg by about 20 mV on fast ramps, from 1.25 Mohm of divider against the input pair's gate, so the regulator acted late. A 0.2 pF capacitor from vreg to vfb cancels the lag. At 0.8 pF or more it lifts vtap during start-up and the reset releases below 1.00 V.
47. The overshoot detector fired late on a 1.95 V ramp (1.28 V peak). A full copy of the vfb branch as detector and a 3-unit lift limit give 1.254 V.
48. A 3 uA step from no load still dips vreg to 1.117 to 1.128 V. At no load the pass device carries about 0.5 uA, so the step needs 60 to 70 mV more gate drive, and the Miller capacitor takes it from vreg before the 0.25 uA OTA moves the gate. Attempts recorded: a pull-down three times stronger or starting earlier (0 to 4 mV better, more start-up overshoot), LVT devices in the pull-down mirror (leak at ff_hot), the pull-down on the pass gate instead of the Miller node (no change), 5 to 10 pF of MIM on vreg (3 to 5 mV better), a 5 pF Miller capacitor (15 mV better, more overshoot), a larger bleed (4 units give 1.128 to 1.139 V at 1.47 uA quiescent, 6 units 1.133 to 1.145 V at 1.82 uA). The row stays open. A class-AB OTA output or current-buffer compensation is needed.
49. The rf bench started vraw at a fixed 1.40 V with the pumps at their operating point and vreg forced to 0.95 V. The limiter loop then rang for microseconds (vraw from 2.05 V down to 0.68 V over the corners) and vreg never settled in the run. vraw now starts on each corner's own clamp level through a 45 uA pre-charge current that fades in 20 ns, and the reset is held by vref_ok for the first 0.2 us.
50. With the rails settled to microvolts, two window steps of 9 and 2 uV gave time constants 40% apart, and the extrapolation refused a figure. A tail whose steps are all under 0.2 mV is now taken as settled in that case too, as it already was when the steps changed sign.

## Multiplier layout

51. The first drawn multiplier left 0.2 um between the metal3 pads of each via2 and the via3 above it, so LVS found every capacitor top plate on a net of its own. One metal3 pad now covers both vias of a stack.
52. The metal3 bridge meant to join the two pump capacitors' bottom plates was drawn around the stage boundary and ended 1.07 um short of the first plate, and LVS found the second pump capacitor off rf. The bridge now spans the gap between the plates.
53. Into a 4.2 uA current sink at -10 dBm, the multiplier alone ran its rail to 5.26 V at tt and 7.0 V at ss_cold, far past the native devices' rating, and at ss_cold the rail was still rising after 40 us (the extrapolation refused a figure). The block bench loads it with the budget's 4.2 uA at 1.2 V as a resistor, which settles in 16 us at 2.12 V (ff_hot) to 4.00 V (ss_cold).

## Limiter layout

54. The first drawn limiter left the top gate contact of the gate diode MG unwired, and its metal1 pad from the generator (0.29 x 0.23 um) broke the 0.083 um² minimum area in both decks. The top contact row is now joined to the drain like the bottom one.
55. A 31 x 2.5 um metal1 sheet joined the pull-down's ring to the vss strap. Magic's full rules flagged the 0.28 um spacing of large metal1 (met1.3a) twice where that sheet met the ring's metal1 row beside the last segment's pad, while KLayout's deck passed. The ring now reaches the strap through 1 um columns, which are not large metal.
