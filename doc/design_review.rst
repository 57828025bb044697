.. ==============================================================================
.. design_review.rst : review findings on the plan and their cover
.. ==============================================================================

Design review
=============

The plan was reviewed before design by reviewers who had no part in it. Each finding below is a failing case
worked through the plan, with its severity, the fix taken and the run that covers it. Later cases came from a
second reading of the plan and the specification, and from whole-circuit runs of the first circuit that changed
the regulator and added benches. Figures in the later cases are from the clean-clone CI run of commit 08d0862.

1. Findings on the plan
-----------------------

The table below lists the findings of the first review.

+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| No | Failing case                                                 | Severity  | Fix                                                        | Covered by                            |
+====+==============================================================+===========+============================================================+=======================================+
| 1  | Multiplier sized for 3 uA only, while the raw rail also      | high      | Sizing also at 4.2 uA and 1.2 V, body-effect shift printed | sizing table, efficiency              |
|    | feeds bias, OTA, divider and reset (about 4.2 uA)            |           | beside the table                                           |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 2  | A threshold-set limiter knee moves 0.45 to 0.7 V over        | high      | NMOS sense chain, inverting gain stage and PMOS shunt,     | limloop clamp rows, vraw_limit        |
|    | temperature, so ss_cold clamps high or ff_hot leaks          |           | all without bias                                           |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 3  | The +10 dBm row was run from a settled state, never from     | medium    | Overdrive bench from all-zero nodes, RF stepped on         | overdrive.vraw_max                    |
|    | RF onset, so the shunt's lag was not seen                    |           |                                                            |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 4  | Multiplier diodes see more than their rating at +10 dBm      | high      | Largest device voltage printed and held to the rating,     | device_stress, rf_peak                |
|    | while the DC rail is clamped                                 |           | stress as a sizing constraint                              |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 5  | An output capacitor cannot stabilise the regulator within    | high      | Miller capacitor of 9.8 pF with a nulling resistor         | regulator_stability                   |
|    | the start-up time                                            |           |                                                            |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 6  | A short RF run that starts high reads a passing value before | high      | Final value from two slopes, no figure when the correction | rf rows, tests/test_settle.py         |
|    | the rail has settled                                         |           | exceeds 20 mV or the time constants differ by 20%          |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 7  | Bisection power search and the match overrun the CI time     | medium    | Threshold-state search, match outside CI, return-loss goal | efficiency, goal rl_db                |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 8  | An unbiased reset comparator lets por_n follow vreg at low   | high      | Comparator and pass gate default to reset and on without   | por rows, reset_while_low             |
|    | supply and still reads a passing hysteresis                  |           | tail current, LVT mirrors work from 1.0 V at ss_cold       |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 9  | The controller never saw a reset in the whole-circuit        | medium    | Benches start with the reset asserted, testmode ramps vraw | testmode, rf                          |
|    | benches, so its outputs stayed unknown                       |           | from 0, unknown outputs drive mid-rail                     |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 10 | A probe channel on vfb loads the divider and breaks          | medium    | Channel 3 is vss                                           | testmode                              |
|    | regulation                                                   |           |                                                            |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 11 | The reset synchroniser eats the first clocks of the key, and | low       | Four idle clocks, start-bit frames, idle resynchronisation | logic_sim (tb/testmode_tb.sv)         |
|    | a slipped frame cannot recover                               |           |                                                            |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 12 | The co-simulated logic draws no leakage at ff_hot            | medium    | Off NMOS and PMOS stand-in on vreg in every bench          | rf, testmode                          |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 13 | At -6 dBm the raw rail sits on the limiter, so the agreement | medium    | Agreement also compares the multiplier current into 1.2 V  | agreement (pending)                   |
|    | row checks only the limiter                                  |           | at -10 dBm                                                 |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 14 | The tester's current into the clamp at 1.95 V drops 10 to    | low       | Probe error taken at the die's vraw node                   | testmode                              |
|    | 18 mV in the tester's 1 ohm                                  |           |                                                            |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+

2. Later cases
--------------

The table below lists the cases of the second reading and where each stands.

+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| No | Failing case                                                 | Severity  | Fix                                                        | Covered by                            |
+====+==============================================================+===========+============================================================+=======================================+
| 1  | A signed probe error lets a dead mux (-1300 mV) or a lossy   | high      | probe_err_mv is a magnitude. The agreement figure will be  | probe_accuracy,                       |
|    | switch pass a maximum-only row                               |           | one too, when its bench is built                           | tests/test_probe_measure.py           |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 2  | After release the slewing OTA leaves vreg near vraw for many | high      | The regulator regulates in reset with a fixed divider, and | vreg_overshoot                        |
|    | microseconds                                                 |           | slew boosts on the Miller node catch fast raw-rail steps   |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 3  | With the bandgap still rising, vreg regulates low and the    | high      | Reset held asserted until the bandgap's vref_ok is high    | reset_reference_late                  |
|    | tap comparator releases the reset below 1.00 V               |           |                                                            |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 4  | The 3 uA test load had no bias connection and was never      | medium    | ib_load from the bias mirrored in testif, load switched on | test_load_on, test_load_off           |
|    | measured                                                     |           | and off by command in the testmode bench                   |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 5  | With no load after a fast raw-rail ramp, current through the | high      | Sink on vreg driven by the lift, 0.2 pF from vreg to vfb,  | vreg_light_load, vreg_step_off,       |
|    | Miller capacitor lifts vreg above vraw, and a 3 uA step then |           | standing bleed on vreg. The dip on a step from no load     | reset_through_step, vreg_step_on      |
|    | collapses vreg and asserts the reset                         |           | (1.117 V) is still open                                    | (pending)                             |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 6  | A running tag stepped from -6 dBm to +10 dBm drives vraw to  | high      | None yet. A one-shot fast path on the shunt gate met the   | vraw_step_limit, step_device_stress   |
|    | 2.20 V (tt) and 2.50 V (ss_cold), since the limiter's shunt  |           | step but left 4 mV of clamp margin and 2.85 uA of leakage  | (pending)                             |
|    | gate discharges slowly                                       |           | at ff_hot                                                  |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+

3. Second round and the first circuit
-------------------------------------

The plan was read again after the first circuit, and whole-circuit runs of that circuit were studied. The table
below lists those cases, numbered as in the plan's own review, with the fix taken and the rows that cover them.
Figures of rows come from the clean-clone run of commit dd83abe, and the others from the runs named in the
failure notes.

+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| No | Failing case                                                 | Severity  | Fix                                                        | Covered by                            |
+====+==============================================================+===========+============================================================+=======================================+
| 15 | A wide nfet_01v8 shunt gated straight from the sense node    | high      | One pfet_01v8_lvt diode into a 2 mm res_high_po, an        | clamp_low_current,                    |
|    | needs 0.14 V at 1 uA (ff_hot) and 0.76 V at 1 mA (ss_cold),  |           | inverter pair on vraw and an nfet_01v8 shunt that mirrors  | clamp_high_current,                   |
|    | a spread wider than the 1.27 to 1.85 V window, and each      |           | the second inverter 1 to 14. A stack of two diodes clamped | clamp_low_mismatch,                   |
|    | subthreshold diode in the stack adds about 0.35 V of spread  |           | at 2.19 V (ff_hot) and 3.26 V (ss_cold)                    | clamp_high_mismatch                   |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 16 | A running tag at the ss_cold clamp stepped to +10 dBm pushes | high      | The second inverter's PMOS, whose gate the holding         | limstep_peak, vraw_step_limit,        |
|    | 0.5 to 2.5 mA into 20 pF, so vraw crosses its 0.15 V of      |           | capacitor keeps still while vraw rises, is the fast path.  | step_device_stress (pending)          |
|    | headroom in 1 to 10 ns, while the sense node settles in tens |           | A capacitor into the sense node or the shunt gate did not  |                                       |
|    | of nanoseconds                                               |           | carry the step. The block bench meets the step at tt and   |                                       |
|    |                                                              |           | ff_hot, and ss_cold stays open after three recorded        |                                       |
|    |                                                              |           | attempts                                                   |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 17 | The reset releases near vreg 1.05 V, so a low bound judged   | medium    | The low bound is judged from vreg's first crossing of 1.14 | onset_vreg_high, onset_vreg_low,      |
|    | from release fails by construction. After release vraw       |           | V and the high bound from release. A 3.2 pF capacitor from | linestep_high, linestep_low,          |
|    | climbs about 1.2 V/us while the OTA slews the pass gate at   |           | vraw opens the sink on vreg while the raw rail rises, and  | reset_while_low                       |
|    | about 25 mV/us, so the rise lands on the pass device         |           | an LVT cascode gated from vtap starves the sink once vreg  |                                       |
|    |                                                              |           | falls, so its charge cannot hold vreg below 1.00 V after   |                                       |
|    |                                                              |           | release                                                    |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 18 | The CPU table assumed 30 s per RF microsecond, and an        | medium    | Table redone at 55 s per RF microsecond. The extracted     | README, run time                      |
|    | extracted core could push the efficiency search near the     |           | core costs 53 s at -6 dBm and 87 s at +10 dBm (ss_cold),   |                                       |
|    | 30-minute limit of one run                                   |           | and the efficiency search took 226 s of CPU                |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 19 | Selecting vreg on the probe shares the pad's 10 pF with      | medium    | Channel 2 is a two-stage buffer on vraw, so the pad's      | probe_vreg_low, probe_vreg_high,      |
|    | vreg's 20 to 30 pF, which took vreg to 0.93 to 0.96 V at     |           | charge comes from vraw and vreg drives only a gate         | probe_vreg_err, probe_reset           |
|    | vraw 1.3 V, below the re-assertion level                     |           |                                                            |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 20 | The first limiter was an NMOS sense chain, an inverting      | high      | Rebuilt as specified (case 15) and drawn in Magic with its | limloop rows, limiter configuration   |
|    | stage and a pfet_01v8_hvt shunt with a 16 mm resistor, not a |           | pull-down in forty 50 um segments                          |                                       |
|    | PMOS stack gating an NMOS shunt                              |           |                                                            |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 21 | From empty pumps and storage at -6 dBm and ss_cold, vreg     | medium    | Onset bench from empty nodes, and the coupled sink of case | onset_vreg_high, onset_vreg_low       |
|    | reached 1.271 V about 0.65 us after release, where the       |           | 17                                                         |                                       |
|    | forced-ramp row read 1.190 V                                 |           |                                                            |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+

The efficiency trials used to start with an initial condition on por_n, while the rf bench holds the reset
through vref_ok for its first 0.2 us. The trials now start the same way as the rf bench. On the schematic core
of commit 7f61c27 the typical corner then gave a threshold of -18.10 dBm and a confirmed -18.00 dBm
(`signoff sim signoff/frontend.toml efficiency --corner tt`), the same figures as before the change.

4. Model, controller and datasheet
----------------------------------

The model, the controller's flow and the datasheet were built after the second round. The table below lists the
cases that their runs showed. Figures of rows come from the clean-clone run of commit f75f6e6, and the others from
the runs named in the failure notes.

+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| No | Failing case                                                 | Severity  | Fix                                                        | Covered by                            |
+====+==============================================================+===========+============================================================+=======================================+
| 22 | The model's regulator starts from an empty loop state and    | medium    | The agreement bench runs the transistors from the same     | model_rail_time, model_release_time   |
|    | leaves out the current that the sink and slew boosts draw    |           | onset and the project's own rows hold the difference to 2  |                                       |
|    | from vraw during start-up, so the model reaches the rail     |           | us, so a model time under 8 us keeps the transistors       |                                       |
|    | 0.37 to 0.82 us and releases 0.60 to 1.45 us ahead of the    |           | within 10 us                                               |                                       |
|    | transistors                                                  |           |                                                            |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 23 | With the Miller capacitor a hundred times too large the      | medium    | An edge that the run never reaches is printed as the run's | fault regulator_capacitor             |
|    | model never reached 1.14 V in its 12 us run and printed no   |           | length, a lower bound that fails the 10 us rows. The       |                                       |
|    | figure, which is a crash and not a failing row               |           | reset's levels are fitted with vreg forced, clear of the   |                                       |
|    |                                                              |           | loop                                                       |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 24 | At ff_hot the same fault settles faster after the raw-rail   | low       | None. The fault fails startup_rail at tt and ss_cold, and  | fault regulator_capacitor             |
|    | ramp (431 against 234 kHz fitted), so the model's start-up   |           | the run caught it                                          |                                       |
|    | passes there                                                 |           |                                                            |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 25 | The controller runs from vreg, 1.14 to 1.26 V, and the kit's | low       | Timed at ss_n40C_1v28 and ff_n40C_1v56 with a 5% derate    | logic_setup_slack, logic_hold_slack,  |
|    | slowest Liberty of sky130_fd_sc_hd is at 1.28 V, so the      |           | and a 1 us period, which leaves 690 ns of setup slack      | logic_route                           |
|    | supply range is not timed                                    |           | against a 9.5 ns register path                             |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+
| 26 | The model's multiplier is fitted at rf amplitudes up to 1.3  | low       | The datasheet's efficiency above about -6 dBm is marked    | README, failure notes                 |
|    | V, and into a held 1.6 V at +10 dBm it delivers 336 uA       |           | optimistic. A fit up to 2.0 V gave a negative input        |                                       |
|    | against 284 uA on the extracted multiplier at tt             |           | capacitance at ss_cold and was taken back                  |                                       |
+----+--------------------------------------------------------------+-----------+------------------------------------------------------------+---------------------------------------+


5. Reader's field
-----------------

The reader's field of the air interface (EPC UHF Gen2) was put into whole-circuit runs on the built specification, and its cases are listed below with the runs of this round that cover them.

+------+----------------------------------------------+-----------+----------------------------------------------+----------------------------------+
| No   | Failing case                                 | Severity  | Fix                                          | Covered by                       |
+======+==============================================+===========+==============================================+==================================+
| 27   | A reader's 2 us low disarms the limiter, and | high      | Limiter re-compensated for 120 pF with 0.8   | reader_vraw, limstep_peak (open  |
|      | vraw reached 2.331 V at ss_cold on the       |           | pF into the sense node; reader_vraw 1.911 V  | at ss_cold)                      |
|      | return                                       |           | at ss_cold                                   |                                  |
+------+----------------------------------------------+-----------+----------------------------------------------+----------------------------------+
| 28   | The Miller capacitor holds the pass gate     | high      | Current-buffer regulator with 1 pF from vraw | reader_vreg_low (open at         |
|      | while vraw falls, so vreg leaves its window  |           | to the pass gate; the reader rows are met at | ff_hot), linefall (open at       |
|      | in every low                                 |           | tt and ss_cold                               | ss_cold)                         |
+------+----------------------------------------------+-----------+----------------------------------------------+----------------------------------+
| 29   | At ff_hot the rail loses 13.5 uA through a   | high      | 100 pF storage cell fitted into the model;   | drain, reader, startup_rail      |
|      | low, 8.3 uA of it the multiplier's native    |           | the leak itself is not cut                   |                                  |
|      | devices in reverse                           |           |                                              |                                  |
+------+----------------------------------------------+-----------+----------------------------------------------+----------------------------------+
| 30   | On 120 pF the limiter's loop fell to 18 deg  | high      | 3.2 pF hold with a zero resistor, limloop    | limiter_stability                |
|      | at 10 uA                                     |           | reads the storage from its element           |                                  |
+------+----------------------------------------------+-----------+----------------------------------------------+----------------------------------+
| 31   | The probe buffer's loop read 14 to 18 deg    | medium    | Buffer resized, 53 deg at worst              | probe_stability                  |
|      | into 60 pF                                   |           |                                              |                                  |
+------+----------------------------------------------+-----------+----------------------------------------------+----------------------------------+
| 32   | The reset asserted at vreg 0.74 to 0.83 V on | medium    | Fast-fall path switches the hysteresis       | brownout_reset                   |
|      | a 4 us brown-out                             |           | device out                                   |                                  |
+------+----------------------------------------------+-----------+----------------------------------------------+----------------------------------+
| 33   | The datasheet's efficiency counted the       | medium    | Efficiency is vreg times the load over the   | datasheet tests                  |
|      | shunt's current                              |           | available power, the DC power into vraw      |                                  |
|      |                                              |           | beside it                                    |                                  |
+------+----------------------------------------------+-----------+----------------------------------------------+----------------------------------+
| 34   | The bias cell's open port forced every       | high      | Port removed; the operating point converges  | vreg, por_released               |
|      | whole-circuit operating point onto the       |           | by gmin stepping                             |                                  |
|      | transient fallback, and the rf run started   |           |                                              |                                  |
|      | below the clamp                              |           |                                              |                                  |
+------+----------------------------------------------+-----------+----------------------------------------------+----------------------------------+
| 35   | From RF onset the limiter held the shunt on  | high      | Hold capacitor returned to vraw, zero        | onset_vreg_low, startup rows,    |
|      | at 37 to 46 uA below the knee, and vraw      |           | resistor 120 um                              | model_agreement                  |
|      | stalled near 0.9 V                           |           |                                              |                                  |
+------+----------------------------------------------+-----------+----------------------------------------------+----------------------------------+
| 36   | After the limiter's repair, vreg climbed     | high      | Compensation capacitor 1.5 pF; vreg_step_off | onset_vreg_low, model_agreement  |
|      | from onset at the regulator's slew of 0.05   |           | and linefall_high are then open              |                                  |
|      | V/us and stood at 1.10 V at 8 us             |           |                                              |                                  |
+------+----------------------------------------------+-----------+----------------------------------------------+----------------------------------+
| 37   | At +10 dBm onset the sense capacitor fires   | medium    | Open; a smaller sense capacitor failed the   | vraw_limit,                      |
|      | near 1.0 V and holds vraw near 1.1 V for     |           | reader rows at tt                            | reader_vreg_low                  |
|      | over a microsecond                           |           |                                              |                                  |
+------+----------------------------------------------+-----------+----------------------------------------------+----------------------------------+
| 38   | Opened at the pass gate, the regulator had   | high      | 150 kohm under the 1 pF from vraw to the     | regulator_stability              |
|      | 31 deg at ss_cold and 3 uA; regloop opened   |           | pass gate; regloop opens that gate           |                                  |
|      | the amplifier loop alone                     |           |                                              |                                  |
+------+----------------------------------------------+-----------+----------------------------------------------+----------------------------------+
| 39   | overdrive stopped 2 us after onset, below    | medium    | overdrive runs 8 us and gives no figure      | vraw_limit, device_stress,       |
|      | the clamp, and overstep started above        |           | until vraw settles; overstep starts 0.1 V    | rf_peak, vraw_step_limit         |
|      | ff_hot's clamp                               |           | below each clamp                             |                                  |
+------+----------------------------------------------+-----------+----------------------------------------------+----------------------------------+
| 40   | The datasheet left out the 10 pF on vreg,    | low       | Stated in sections 3 and 6, the pin table    | onset_vreg_low, brownout_reset,  |
|      | the reset's need of vref_ok in a brown-out   |           | and the rows' parameters                     | vreg_overshoot                   |
|      | and vreg_overshoot's source                  |           |                                              |                                  |
+------+----------------------------------------------+-----------+----------------------------------------------+----------------------------------+
