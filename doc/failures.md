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

## Probe on vreg

54. Channel 2 was a transmission gate from vreg to the pad, so selecting vreg after vss shared the pad's 10 pF with vreg and took vreg to 0.93 to 0.96 V at vraw 1.3 V, below the re-assertion level. A weaker gate cannot both spare vreg and read it into 1 Mohm. Channel 2 is now a two-stage buffer on vraw with vreg on its input gate, biased from the channel's enable through 1 Mohm, so the pad's charge comes from vraw. The testmode bench reads vreg from a pad left at vraw and from a discharged pad: vreg stays within 1.164 to 1.199 V and the pad within 2.8 mV of vreg at every corner and both raw-rail levels.
55. The buffer's first output device, a standard-VT pfet_01v8, could not lift the pad above 0.87 V at vraw 1.3 V (ss_cold), because the OTA output cannot fall below the pair's source. An LVT device of L 0.5 um fixed that but leaked 278 nA into the pad at ff_hot with its gate at vraw. LVT W/L 8/1 in four fingers gives the headroom and leaks 0.03 nA.

## Raw-rail surge

56. The linestep bench (vraw from 1.1 to 1.95 V at 2 V/us behind 160 kohm) put vreg at 1.287 V (tt), 1.280 V (ss_cold) and 1.274 V (ff_hot). At 1.1 V the pass device is in dropout with its gate near 0.2 V, and the Miller capacitor then carries the gate up with vreg, so vreg follows vraw until the overshoot detector has charged its mirror nodes with tens of nanoamperes, about 0.3 us after vreg passes 1.2 V. Tried: 2.8 units instead of 3.15 on the detector (1.244 to 1.259 V, but the detector conducts at rest, phase margin fell to 6 degrees at no load and vreg_mismatch to 1.132 V); 50 to 200 fF from vraw into the detector node (up to 1.36 V, the extra capacitance slows the node and the early lift pushes vreg up through the Miller capacitor); a capacitor-fed PMOS mirror into that node (1 to 2 mV, its diode has a threshold of dead zone); a lift of 6 or 10 fingers instead of 20 (10 to 15 mV); an NMOS floor on the deficit pull-down (ss_cold only). Fix: 3.2 pF from vraw into the sink's mirror node and a sink of 30 fingers instead of 10, so a rising raw rail opens the sink at once. vreg now peaks at 1.234, 1.221 and 1.252 V. The sink's leakage adds 20 nA to the quiescent current at tt (1.468 uA).

## Test load

57. The test load mirrored ib_load thirty times, and ib_load follows the bias core's n UT ln 8 over res_high_po, so the load read 2.09 uA at ss_cold and 3.97 uA at ff_hot. Attempts, judged on the testload bench (bias and testif at forced rails, vreg held at 1.19 V), all corners at vraw 1.3 and 1.95 V:
    1. A res_high_po of 397 kohm from the switched vreg to vss. vreg is held to 0.5%, but the resistor is 7.0% high at ss_cold and 7.7% low at ff_hot (process 10 to 12%, partly offset by its positive temperature coefficient), so the load read 2.76 to 3.22 uA.
    2. 303 kohm from the switched vreg, less nine copies of ib_load fed back into the same node by an LVT mirror. ib_load runs as T over R, so taking about a quarter of the resistor's current off cancels the corners, but at vraw 1.3 V the mirror had 0.11 V across it and the load read 3.53 to 3.61 uA there against 2.85 to 3.03 uA at 1.95 V.
    3. The resistor split into 139 and 138 kohm with twelve copies of 200 nA fed into the middle node, near 0.6 V, by an L 4 LVT mirror, and a second switch stacked under MPout, since the resistor to vss left MPout 1.2 V to leak across (10.9 nA at ff_hot and 1.3 V). The testmode bench reads 2.900 to 3.100 uA over the corners and both raw-rail levels, and the load off at most 0.65 nA.
    The mismatch row is not met: 30 samples at tt give a sigma of 0.16 to 0.17 uA and 2.46 to 3.60 uA at 3 sigma, because the subtracted current carries the bias core's mismatch (about 10% from its PMOS mirrors) and the trim mirror's.

## Load step, second and third attempts

58. vreg_step_on after the surge fix of note 56 reads 1.1318 (tt), 1.1365 (ss_cold) and 1.1275 V (ff_hot), all at vraw 1.3 V, up from 1.117 V because the wider sink's leakage raises the pass device's standing current. Two more circuit ideas were tried on the loadstep bench at every corner and vraw 1.3 V, where the dip is deepest. The dip is set by the pass gate's swing for no load to 3 uA, about 60 mV, which the Miller capacitor takes from vreg one for one.
    2. A capacitor from vreg into the deficit detector's diode node, so that a falling vreg opens the Miller node's pull-down at once (50 and 200 fF). No change (0.1 mV): the detector's PMOS runs at a few nanoamperes at rest, so a 30 mV push only doubles a negligible current.
    3. 9.8 pF more MIM on vreg, with the Miller capacitor cut from 9.8 to 4.9 and 3.1 pF. Best 1.1368 (tt), 1.1411 (ss_cold) and 1.1323 V (ff_hot), but the light-load peak rose to 1.253 V and por_n dipped 10 mV below vreg, and the ff_hot figure still misses. Not kept.
    The row stays open at 1.1275 V (ff_hot, 1.3 V). Raising the pass device's standing current is what works, and the quiescent row (1.468 of 1.5 uA at tt) leaves no room for it; a class-AB OTA output that swings the gate without a standing current is the next step.

## Limiter rebuild

59. A stack of two pfet_01v8_lvt diodes (0.42/8 um each) with the rest of the rebuilt limiter unchanged clamped at 2.19 V at 1 uA at ff_hot and 3.26 V at 1 mA at ss_cold. One diode is the only fit. The knee is that diode's drop plus the first inverter's trip on the sense node, so it already carries a PMOS and an NMOS threshold, 1.31 V at ff_hot and 1.78 V at ss_cold in the 1.27 to 1.85 V window.
60. Two plain CMOS inverters between the sense node and the shunt gave -45 to -110 degrees of phase margin at 10 uA. Each bias-free inverter runs at a fraction of a microampere at the knee, so its output pole lies near 0.3 to 2 MHz, inside the loop's crossover. A diode-connected nfet_01v8 on the shunt gate now loads the second inverter, so the shunt mirrors its current and the gate pole stays above crossover, and a 1 pF MIM capacitor on the first inverter's output makes that node the only slow pole.
61. With a mirror ratio of about 240 between the shunt and its diode, the diode's own pole at 10 uA fell onto the crossover and left 20 to 30 degrees. A ratio of 14 gives 47 to 56 degrees at 10 uA and 87 degrees at 1 mA.
62. A capacitor from vraw to the sense node or to the shunt gate does not carry the step in this circuit. A 3 by 3 um MIM capacitor to the sense node lowered the ss_cold step peak by 7 mV and cost 5 degrees at 10 uA, and a 8 by 8 um one to the shunt gate left the peak unchanged, because the mirror diode holds that gate, and cut the margin to 10 to 20 degrees. A 6 by 6 um capacitor to the sense node lowered a step from 1.40 V by about 0.2 V in a block run at ss_cold, but the -6 dBm slope then fired it, so a slow rise stalled under 1.3 V at ff_hot, and the margin at 10 uA fell to 43 degrees. None is fitted. The fast path is the second inverter's PMOS, whose gate is held by the 1 pF capacitor, so its drive rises with vraw at once.
63. The limiter misses the power step at ss_cold: limstep reads 2.08 V from the 40 uA clamp and overstep 2.42 V (multiplier devices 3.61 V) from 1.40 V. From the clamp the held PMOS must take the shunt from 40 uA to 2.5 mA, and it already runs in strong inversion at the clamp, so that needs about 0.3 V more on vraw. From below the knee its gate sits at vraw, and it only conducts once vraw has risen by its threshold. Attempts recorded: the PMOS at W 6, 10, 12 and 16 um gave limstep peaks at ss_cold of 2.23, 2.15, 2.14 and 2.07 V while the current at a forced 1.95 V rose towards the 20 mA budget; a pfet_01v8_lvt there gave 1.97 V but drew 0.33 mA at 1.30 V at ff_hot; a smaller holding capacitor (0.3 pF) gave 2.09 V with negative phase margin at 10 uA. The rows stay open.
64. During a slow rise from 0 V, the 1 pF capacitor holds the first inverter's output low, so the second inverter's PMOS conducts and the shunt takes part of the current until the mirrored sense current catches up. With 30 uA into 20 pF the rail passed 1.3 V after 1.7 to 1.8 us instead of 0.9 us, and it held near 1.1 to 1.2 V for about 0.5 us at ss_cold. A smaller capacitor or a stronger pull-up trades this against the phase margin at 10 uA or the knee.
65. Scratch decks run without signoff's .spiceinit (ngbehavior=hsa) gave phase margins up to 9 degrees higher than signoff's runs of the same netlist. The sizes were rechecked under that initialisation.

## Limiter layout

66. The first drawn limiter left the top gate contact of the gate diode MG unwired, and its metal1 pad from the generator (0.29 x 0.23 um) broke the 0.083 um² minimum area in both decks. The top contact row is now joined to the drain like the bottom one.
67. A 31 x 2.5 um metal1 sheet joined the pull-down's ring to the vss strap. Magic's full rules flagged the 0.28 um spacing of large metal1 (met1.3a) twice where that sheet met the ring's metal1 row beside the last segment's pad, while KLayout's deck passed. The ring now reaches the strap through 1 um columns, which are not large metal.

## Sink after start-up

68. With the raw-rail capacitor on the sink's mirror node (note 56), the reset released and then came back above vreg below 1.00 V on the startup bench's 1 us ramp at four crossing corners: reset_while_low read 0.9998 V at sf_cold, 0.9966 V at sf_hot, 0.9746 V at fs_hot and 0.9872 V at ff_high_rc. vreg_light_load read 1.2658 V at sf_hot and 1.95 V. In the sf_cold run the mirror node still sat at 0.58 V 2 us after the ramp, because its 3.2 pF drains only through the diode, so the sink still took 3.3 uA. The pass device, its gate already at the OTA's floor of 0.23 V, gave only 7.3 uA at -40 C from 1.3 V, and vreg stayed near 0.99 V for about 40 us. Tried, each run with startup, loadstep and linestep at the locked and crossing corners:
    1. A current limit under the sink, an nfet_01v8 with its gate on ib (8 and 30 fingers of L 0.5). reset_while_low was met, but linestep_high read 1.342 and 1.267 V and vreg_light_load 1.369 and 1.328 V, since the light-load peak needs the sink's full current.
    2. A smaller capacitor on the mirror node (1.6 and 0.8 pF). At 0.8 pF reset_while_low was met, but linestep_high read 1.276 V at sf_hot and linestep_low 1.120 V at fs_hot. At 1.6 pF linestep_high read 1.267 V. vreg_light_load hardly moved (1.265 and 1.264 V).
    3. A 300 kohm res_high_po from the mirror node to vss, to drain its charge. It also swallows the overshoot detector's drive to the sink, so linestep_high read 1.387 V, vreg_light_load 1.525 V and vreg_step_off 1.325 V, and reset_while_low still read 0.997 V at ff_high_rc.
    4. An nfet_01v8 of 21 fingers from the mirror node to vss, gated by the deficit detector's diode node. reset_while_low still read 0.9995 V at sf_cold, and linestep_high 1.366 V, since the detector also fires at the linestep bench's 1.1 V start.
    5. A bleed of two ib units on the mirror node, with the detector's drive to the sink raised from four to six fingers. vreg_light_load was met (1.258 V), but the node then rests at 0 V and takes about 0.25 us to reach the sink's threshold, so linestep_high read 1.358 V, and reset_while_low still read 0.995 V at ff_high_rc.
    6. A cascode between vreg and the sink with its gate on vtap, so that the sink starves once vreg falls. reset_while_low was met everywhere. With an nfet_01v8 of W/L 30/0.5, linestep_high read 1.264 V at ff_hot and vreg_light_load 1.276 V at sf_hot, and at W 60 1.269 and 1.278 V, since the gate's capacitance slows vtap and so vfb. An nfet_01v8_lvt of W/L 30/0.5 gave 1.263 and 1.274 V, and of W/L 15/0.15 1.258 and 1.272 V.
    7. The W/L 15/0.15 cascode with twelve fingers instead of four in the detector's drive to the sink. vreg_light_load read 1.255 V, but linestep_low fell to 1.113 V at fs_hot.
    8. The W/L 15/0.15 cascode with eight fingers in that drive met every row but vreg_step_on, and the onset bench read onset_vreg_high 1.2597 V at ss_cold. At W 30 the onset peak fell to 1.2557 V, but reset_while_low read 0.998 V at ff_high_rc.
69. Fix: an nfet_01v8_lvt cascode of W/L 20/0.15 between vreg and the sink, gate on vtap, and eight fingers instead of four in the detector's drive to the sink, so the detector alone can make the sink take up to 12 uA. Over the locked corners and the seven crossings, reset_while_low reads at most 0.0050 V (fs_cold, 0.0015 V at sf_cold), vreg_light_load 1.256 V (sf_hot, 1.95 V), linestep_high 1.257 V (sf_hot, 1.256 V at ff_hot), linestep_low 1.140 V and vreg_step_off 1.257 V (sf_cold). The onset bench reads onset_vreg_high 1.257 V at ss_cold. vreg_step_on reads 1.1301 (tt), 1.1340 (ss_cold) and 1.1283 V (ff_hot) at 1.3 V and stays open (note 58). The quiescent current at tt is 1.467 uA.

## Limiter at the crossing corners

70. On the extracted limiter the phase margin at 10 uA was 33.98 degrees at fs_cold and 41.1 degrees at ss_low_rc, against 47.1 at ff_hot. The slow pole on the first inverter's output sat too close to the crossover when the NMOS is fast and the PMOS slow, and when the capacitor is low. Tried in scratch runs of ngspice on the extracted netlist with the sign-off's initialisation and sizes edited in place, fs_cold, ss_low_rc and ff_hot at 10 uA: a 16 x 16 um capacitor (15.3, 28.3 and 31.0 degrees), 28 x 28 um (48.3, 46.2 and 54.8), 34 x 34 um (58.1, 48.6 and 58.5); MN1 at W 1 um (40.5, 36.5 and 46.7) and at W 2.5 um (29.9, 42.1 and 46.7); MP1 at L 2 um with a 32 um capacitor (31.6 at ss_low_rc); MP1 at L 3 um with a 30 um capacitor (44.9 at fs_cold). A 30 x 30 um capacitor, the generator's largest at about 1.8 pF, was drawn and passed the limiter's sign-off, and the limloop bench read 52.6 (fs_cold), 47.4 (ss_low_rc), 68.9 (ff_high_rc), 56.3 (sf_cold), 60.6 (tt), 63.7 (ss_cold) and 56.5 degrees (ff_hot). The clamp did not move, and limstep read 2.076 V at ss_cold (2.074 V before). But the onset bench at ss_cold then left vreg at 1.112 V after 4 us, where the 22 um capacitor reaches 1.14 V at 3.07 us, because the larger capacitor holds the shunt on longer during the rise (note 64). It was taken out, and the rows stay open at fs_cold and ss_low_rc. The slow rise and the margin at 10 uA pull the capacitor in opposite directions, so a start-up pull-up on the first inverter's output is the next step.
71. The clamp misses its window at the passive crossings: 1.8557 V at 1 mA at ss_low_rc and 1.2108 V at 1 uA at ff_high_rc. From ss_cold to ss_low_rc the low resistor raises the knee by 79 mV, and from ff_hot to ff_high_rc the high one lowers it by 95 mV, so the knee spreads over 0.645 V against the window's 0.58 V, and no shift of the knee can meet both. The resistor's spread reaches the knee through the diode's overdrive and the first inverter's trip. Tried in the same scratch runs with the 30 um capacitor, each as ss_low_rc at 1 mA and ff_high_rc at 1 uA: MP1 at L 3 um (1.878 and 1.239 V), MD at L 10 um with MN1 at W 2 um (1.905 and 1.266 V), MP1 at L 3 um with MN1 at L 1.5 um (1.890 and 1.253 V). None narrows the spread below 0.637 V. MD at L 12 um narrowed it to 0.575 V at 1 uA, but put the knee at 1.929 V at ss_low_rc and cut the margin there to 33 degrees with a 32 um capacitor, and MD at L 5 um widened it (1.722 and 1.059 V at 1 uA). The rows stay open at the passive crossings. A knee that does not follow the pull-down's value is the next step.

## Onset bench

72. From empty nodes at ff_hot the onset bench stopped at 0.56 us with a time step too small at the test load's diode stack (three nfet_01v8 of L 16 um in series). The deck sets rshunt to 1e15 ohm. A run with the gear method instead gave the same figures within 0.6 mV (vreg_max 1.2114 against 1.2108 V).


## Crossings

73. The test load meets 2.85 to 3.15 uA at the locked corners, where the res_high_po and the bias current fed into its middle move together, but reads 2.24 uA at ff_high_rc, 2.49 uA at sf_hot, 3.31 uA at sf_cold, 3.48 uA at fs_cold and 3.96 uA at ss_low_rc, where process and passives move apart. At fs_hot its block bench stalled on time steps and was stopped with no figure. No fix is in.

## Model fit

74. The multiplier's fit did not converge at ss_cold (rms 0.111 in relative Idc). Levenberg-Marquardt from a single start, with a penalty wall at negative parameters, stopped with the degradation term at zero. The search now runs on square roots and a logarithm of the parameters from eight fixed starts and keeps the best end point, which gives an rms of 0.012 at ss_cold and 0.001 at tt.
75. The plain square law fitted the extracted multiplier's Idc only to about 8%, with the threshold pinned at zero. A fall of Kd W/L with the peak overdrive, for mobility and series resistance at a volt of drive, brought the rms to 0.1% at tt.
76. The limiter's clamp moves about 1 mV from 1 uA to 100 uA, so a forced-voltage sweep in 5 mV steps jumped from 0.8 uA to 1.4 mA and left the knee unresolved. The fit sweeps a forced current above the knee, and the model is a straight line above it rather than a square law, since the shunt's current rises linearly there.
77. The model's onset at ss_cold stopped at 0.13 us with a time step too small at the quadrature node. Taking the amplitude straight from sqrt(v^2 + (v'/omega)^2) made the rf conductance depend on v', which turned the node's capacitance negative at the edge of conduction. The amplitude now passes through a first-order envelope of two RF periods.
78. The reset's fitted levels came out at -0.25 V at ff_hot, because a plain 3 uA sink pulled the empty vreg below ground on the raw-rail ramp. The load now fades in over the first 50 mV of vreg, as in the onset deck, and releases below 0.5 V of vreg are not counted.
79. The current into a held 1.2 V at -10 dBm behind the antenna is sensitive to the first-harmonic fit. A rail term in the loss conductance moved ff_hot from +4.3% to -4.7%. The loss stays constant and the input capacitance is bilinear in amplitude and rail, which gives 2.0% at ff_hot and 3.8% at tt. Diode harmonics in the antenna's series inductor, which a fundamental-only model cannot show, are the likely rest, and this was not checked.
80. The model's onset times run 0.4 to 1.4 us ahead of the transistors' at the three corners. A raw-rail ramp of the supply block drew 10 to 140 uA from vraw during start-up (the regulator's sink and slew boosts) beyond the capacitors and the load, which the model leaves out. A fit point at a 0.8 V rail and a rail-dependent input capacitance did not move the times. The project's own rows hold the difference to 2 us, so that a model time under 8 us keeps the transistors within 10 us.
81. With the Miller capacitor a hundred times too large, the model bench printed no figure at tt, because the fitted loop (1.09 kHz against 266 kHz) never brought vreg to 1.14 V within the 12 us run, and at ss_cold the fit stopped because the reset never released on the raw-rail ramp. A missing figure is a crash, not a failing row. The model bench now prints the run's length as a lower bound for an edge that the run never reaches, which fails the 10 us rows, and the reset's levels are fitted with vreg forced, so that they no longer wait on the loop. With the fault, tt and ss_cold then read 12 us on both rows. At ff_hot the fitted settling bandwidth comes out at 431 kHz with the fault against 234 kHz without it, and the row passes, so the fault is caught at two of the three corners.
82. Fitting the multiplier also at 1.6 and 2.0 V of rf amplitude, to cover the sweep up to +10 dBm, gave a negative offset in the bilinear input capacitance at ss_cold, which the model's parameter range refuses, and was taken back. Into a held 1.6 V at +10 dBm at tt, the model's multiplier delivers 336 uA against 284 uA on the extracted multiplier (two 1.5 us runs made here), so the model's efficiency above about -6 dBm is optimistic. The raw rail there sits on the limiter, whose fit does not depend on it.

## Reader's field

83. One 100% low of 2 us with 20 ns edges (reader bench) took vreg to 0.93 V at tt and reset the tag at ff_hot on 20 pF. The drain bench, with the carrier off and 3 uA on vreg, reads 13.5 uA from vraw at 1.20 V at ff_hot: 8.3 uA through the multiplier's native devices in reverse, 4.7 uA for the load, bias, regulator, reset and the logic's leakage, 0.4 uA in the limiter. At tt the total is 6.0 uA and at ss_cold 4.3 uA. The native device's model covers L only up to 0.908 um, so its leak cannot be cut by length; a series device gated from the pump node is the next step and needs the multiplier redrawn. Fix so far: a storage cell of 100 pF (MIM, two plates stacked) beside the die's 20 pF, fitted into the model (startup_rail 4.39 us at ff_hot). With it the -6 dBm low lowers vraw by 0.12 V at tt and 0.24 V at ff_hot.
84. With the storage cell, the onset deck and the agreement's transistor onset stopped at 40 fs with a time step too small at a regulator node under the trapezoidal rule. Both integrate with gear now.
85. On 120 pF the limiter's phase margin at 10 uA fell to 18 to 21 deg (50.7 deg on 20 pF), because its 1 pF hold on node a and the storage formed two integrators, and a whole-circuit onset at ff_hot rang. The limloop deck had 20 pF written into its loop formula, so it now reads the capacitor from the element. Removing the hold gave -72 deg. Fix: a 3.2 pF hold in series with 37 kohm, 0.8 pF from vraw to the sense node and a wider trip device (61 to 65 deg at 10 uA, clamp 1.361 to 1.822 V at 1 uA and 1 mA). A slope-triggered surge shunt tried first did not fire in the reader run and pulled the rail to 1.15 V while holding, so it was removed. limstep still reads 2.066 V at ss_cold.
86. A regulator compensated through a common-gate current buffer, with 1 pF from vraw to the pass gate, met the linefall rows for a 0.1 V droop at every corner and 79 deg of phase margin at 3 sigma, but the whole-circuit runs at tt put vraw at 1.335 V and vreg near 1.08 V at -6 dBm before any low, and onset_vreg_low read 1.0725 V. Two causes were found. The limiter held vraw near 0.9 to 1.3 V from RF onset (note 91), and after it the regulator climbed at its slew rate, the 150 nA tail over the 3 pF capacitor, about 0.05 V/us, so vreg was still at 1.10 V at 8 us at tt and ff_hot (whole-circuit onset runs in a clean-clone CI run, and a block run of bias, regulator and reset driven by the onset's own raw rail). Fix: the capacitor is 1.5 pF, which reached 1.14 V at 3.6 to 5.6 us in the block run with vreg at least 1.1403 V after it. With the limiter repaired the regulator was merged, and one linefall run at the three corners read vreg 1.132 V lowest at ss_cold on the 45 uA return (0.685 V with the Miller regulator), with the upper window and the reset met.
87. The reset asserted late on a 4 us brown-out (vreg 0.74 to 0.83 V), because the 50 nA tail took 0.8 us to turn the comparator. More tail alone, a capacitor to the output and a regenerative boost each failed (figures on branch wt-por). Fix: a slope detector on vraw that switches the hysteresis device out on a fall faster than about 0.1 V/us, a 100 nA tail paid by removing the unused ib_load branch of the bias. The reset now asserts at vreg 0.91 to 0.96 V on the fast sags. On a reader's low at ff_hot and +10 dBm, where vreg falls to 0.924 V, it now asserts too.
88. The probe buffer's loop read 14 to 18 deg into 60 pF. Fix: tail at half the bias, pull-down at six times, LVT output 16/1, 0.8 pF Miller with 300 kohm (53 to 112 deg).
89. Test load, fourth and fifth attempts: a plain 400 kohm res_high_po read 2.70 to 3.18 uA over the corners. Kept: 305 kohm in series with an nfet_01v8 of W/L 1.6/16 in triode, 2.98 to 3.02 uA over the corners and 3.002 to 3.026 uA at 3 sigma.
90. The bias cell's ib_load port stayed open when the reset's bias branch was removed, and nothing else loaded it. Every whole-circuit operating point then met a singular matrix and fell back to ngspice's transient operating point, which stopped before the 120 pF storage had charged. The rf deck started vraw at 1.28 V at tt instead of its clamp, vreg still drifted by 3 mV at 8 us, and the settling step printed no vreg. Fix: the port and the diode loads that benches hung on it are removed. The operating point converges by gmin stepping, and one rf run at tt started at the 1.606 V clamp and read vreg 1.1911 V.
91. From RF onset the limiter's held node a starts at 0 V. With CA to vss it could only be charged by MP1's current below the knee, while CV lifted s on the onset's 0.4 V/us, so the second inverter held the shunt on at 37 to 46 uA below the knee. vraw stalled near 0.9 V and vreg had not reached 1.14 V after 8 us at tt (one onset run). A limiter alone fed 46 uA into 120 pF showed the same within a second at every corner, and also without CV. A weak nfet of 0.42/2 from vraw to a, gated by g, only cut the current to 41 uA. Fix: CA returns to vraw, so a rises with vraw and the shunt draws at most 4 uA at onset, and RZ goes from 40 to 120 um, since the direct path through the held gate is gone (54 to 60 deg at 10 uA, limstep peaks within 25 mV of before). One onset run at tt on the schematic limiter then reached 1.14 V at 4.95 us.
92. From RF onset at +10 dBm the limiter's sense capacitor lifts s on the 3 V/us rise near 1.0 V, MN1 pulls the held node down, and the shunt takes about 330 uA, holding vraw near 1.1 V for more than a microsecond at tt. The overdrive bench's 2 us run therefore ends at 1.10 to 1.33 V, below the clamp. A limiter alone fed from 2.5 V through 3.5 kohm into 120 pF stalled at 1.10 V (tt), 1.22 V (ss_cold) and 0.97 V (ff_hot). A 0.2 pF sense capacitor reached the clamp within 1 us, but limstep rose to 2.103 V at ss_cold and the +10 dBm reader run at tt read vreg 1.114 to 1.267 V; 0.4 pF read 1.144 to 1.252 V there. A pfet diode from vraw to the held node slowed the rise further and lifted the 1 mA clamp by 60 mV at tt. No fix is in and the 0.8 pF stays. The rail still reaches the clamp: the overdrive bench runs 8 us from onset and gives a figure only once vraw has settled there.
93. The threshold search took the regulator's drop as constant below its regulated level. With the current-buffer regulator the drop was 40 mV at a 1.174 V hold against 34 mV at 1.15 V, so the first trial read vreg 1.1344 V, outside the 5 mV threshold state, and the search stopped (clean-clone CI run). Fix: secant steps on the hold until vreg is within 1 mV of 1.14 V. One efficiency run at tt then found -17.96 dBm and confirmed -17.86 dBm.
94. The regulator's planted capacitor fault, a hundred times the area of the 3 pF capacitor, kept the model's regulator fit from settling within 2000 us, so startup_rail printed no figure and the fault was not counted as caught (clean-clone CI run). It is now ten times the area of the 1.5 pF capacitor, and one model run at tt read 12 us on startup_rail, the run's length and a lower bound.
95. The model's raw rail at tt had not settled within the agreement's 10 us on 120 pF (time constants of 1.69 and 0.69 us in the last 2 us), so the agreement rows printed no figure. Both the model and the transistor onset run 14 us now. One agreement run at tt read 0.001% on vraw, 3.8% on the held current and 1.09 us on the rail time.
96. With the 1.5 pF capacitor the whole-circuit onset at ss_cold read vreg 1.277 V after release, since vraw rises to 1.89 V while vreg passes 1.14 V and the loop has less damping. Block runs of bias, regulator and reset driven by the onset's own raw rail gave, for 1.5, 1.7, 2 and 3 pF, a highest vreg of 1.290, 1.210, 1.190 and 1.190 V at ss_cold and a lowest vreg after 1.14 V of 1.141, 1.139, 1.086 and 0.908 V, and with 3 pF vreg never reached 1.14 V at tt and ff_hot. No capacitor meets both onset rows, so 1.5 pF stays for the startup and agreement rows and onset_vreg_high is open. A slew boost that lifts the amplifier's tail while vreg is far from its level is the next step.
97. The model's power sweep stopped at ss_cold at -21 dBm, where vraw turns on, because eight runs of 6 us from the last sample never settled on the 120 pF storage, and thirty left a correction of 21.8 mV (one sweep run each). Each new run at a level now starts from the tail's geometric limit where it has one, rather than from the last sample, with at most thirty runs a level.


## Regulator loop opened at the pass gate

98. regloop read the loop gain as H/(1-H) from the closed-loop response H of vfb to vref, which opens the amplifier loop but leaves the compensation loop closed, so it read 57 to 64 deg while the regulator rang on a load step. Opened at the pass device's gate, where every loop passes (two injections, vraw 1.3 and 1.95 V), the margin at 3 uA was 37.9 deg at tt, 31.3 deg at ss_cold and 42.8 deg at ff_hot, and 49.1 to 53.1 deg with no load (signoff sim regloop at each corner). The cause is the compensation loop from vreg through CC into the common-gate buffer. It crosses over near 0.85 MHz at 3 uA, CC against the buffer's 1/gm of about 250 nA puts a pole near 0.8 MHz, and the pass gate's capacitance integrates, so the loop nears 180 deg at its crossover. The amplifier loop stays well inside, since its own crossover sits near 0.12 MHz. Tried at 3 uA on regloop at the three corners: CX of 2 pF (45.0 deg worst), CC of 1 pF (43.8 deg) and a buffer of eight units instead of five (40.8 deg, and the buffer's bias mismatch reaches vfb through the pair).
99. A resistor in series with CX puts a zero in the pass gate's impedance. At 220 kohm the opened loop kept at least 60.0 deg, but the whole-circuit onset at ss_cold then dipped to 1.131 V after vreg first reached 1.14 V (1.140 V before, onset_vreg_low) while its peak fell from 1.277 to 1.233 V. During that start vreg's rise lifts the buffer's source through CC until the common-gate device cuts off, and the pull-up that balances it then drives the pass gate up while vreg is still below its level. Block runs of bias, regulator and reset driven by the onset's own raw rail at ss_cold gave, for 120, 150, 180 and 220 kohm, a lowest vreg from 0.2 us after the first 1.14 V of 1.154, 1.148, 1.141 and 1.131 V and a highest vreg after release of 1.252, 1.248, 1.244 and 1.239 V. CX of 1.25 pF with 150 kohm lowered the peak to 1.232 V but left the reset released while vreg was below 1.00 V at ff_hot (0.9988 V on the 1 us ramp), and at 220 kohm a clamp on the buffer four times wider gave 1.256 V high and 1.138 V low. Fix: 150 kohm under the 1 pF CX, a zero near 1 MHz. The opened loop keeps at least 56.6 deg over the three corners (57.4 at tt, 58.8 at ss_cold), 52.8 deg at 3 sigma and 53.0 deg at worst over the seven crossings. A 0.3 uA step on the 3 uA load (one transient run at each corner and both raw-rail levels) dipped vreg by 3.6 to 4.7 mV with a ring of about 1 us before, and dips it by 2.3 to 3.2 mV with no ring now. On the block benches vreg_step_off, linefall_high and reset_while_low are met, and vreg_step_on rose from 1.110 to 1.127 V at worst. One whole-circuit onset at ss_cold read vreg between 1.140 and 1.238 V after the first 1.14 V, so onset_vreg_high is met there too (1.277 V before).
100. In the clean-clone CI run of ea4d7ed the agreement bench at ss_cold had not finished after its 50 minutes, so its four rows printed no figure there (tt and ff_hot were met). Its transistor run lasted 14 us from RF onset, and on this machine one 8 us onset at ss_cold alone costs 1048 to 1178 CPU seconds while eight runs share the 8 cores. Fix: the transistors' onset was first stopped once por_n passed 1.14 V (3.6 us at ss_cold), with their settled raw rail from a 4 us run started near the operating point, as in the rf deck, and one agreement run at ss_cold beside two other runs took 17 minutes and read 0.0009% on vraw, 3.30% on the held current, 0.17 us on the rail time and 0.13 us on the release time. The next clean-clone CI run still took 68 minutes, with the 8 us onset bench last, so the agreement now runs the onset deck itself and passes its figures on, the onset bench is gone, and the settled run lasts 2.5 us.
101. The overstep bench started the raw rail at 1.40 V at every corner, above ff_hot's clamp of 1.36 V, where the rail fell to 0.76 V before the step, and 0.42 V below ss_cold's. It now starts 0.1 V below each corner's clamp at 1 uA, as a tag that runs just below the knee, and there the step to +10 dBm lifts vraw to 1.969 V at ss_cold (one overstep run), against 1.900 V from 1.40 V and 1.859 V from 1.25 V. The limiter's armed response overshoots the knee, the cause of limstep_peak. No fix is in, and vraw_step_limit stands open.
102. In the clean-clone CI run of 76f7ed6 the three overdrive runs of 8 us had not finished within their 30 minutes while eight runs shared the cores, so vraw_limit, device_stress and rf_peak printed no figure, and the run took 68 minutes in all. Fix: overdrive pauses every 0.5 us from 4 us and stops once vraw has settled, with 50 minutes, and the agreement runs the onset deck in place of the onset bench (note 100). One overdrive run at tt still needed the whole 8 us (1.608 V).
