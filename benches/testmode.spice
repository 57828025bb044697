testmode : probe and test load through the unlocked controller, RF off

* ==============================================================================
* testmode.spice : probe accuracy and test load in test mode
* ==============================================================================

.include ../spice/frontend.spice
.include logic.spice

.param vtest = 1.2
.param tramp = 10u

* The sink's series stacks stall the step control at reltol 1e-4 when the load
* switches on at ff_hot, so this deck runs at 1e-3 (about 1 mV on the probe).
.option reltol=1e-3

* ------------------------------------------------------------------------------
* Tester
* ------------------------------------------------------------------------------

* raw rail forced through 1 ohm from 0 V, so the controller sees a real reset
vforce  vforce 0 pwl(0 0 {tramp} {vdd})
rforce  vforce vraw 1

vrf     rf_s 0 0
rrf     rf_s rf 50

vrefs   vref_s 0 {vref}
rref    vref_s vref 10k
rok     vraw vref_ok 100k

creg    vreg 0 10p

rprobe  probe 0 1meg
cprobe  probe 0 10p

* ------------------------------------------------------------------------------
* Test pins
* ------------------------------------------------------------------------------

* Bit k is set up at k us and sampled by the rising edge at k + 0.5 us. The
* reset is released near 9 us, the key starts at 20 us, and the frames at
* 38 us (vraw, load off), 50 us (vraw, load on), 60 us (vreg from a pad left
* at vraw), 80 us (vss), 90 us (vreg from a discharged pad), 110 us (vraw)
* and 150 us (vraw, load off). A frame takes effect at its start + 3.5 us.
vclk    clk_s 0 pulse(0 {vtest} 0.5u 5n 5n 495n 1u)
rclk    clk_s test_clk 50
vdata   data_s 0 pwl
+ 0u 0 20u 0 20.005u {vtest} 21u {vtest} 21.005u 0 22u 0 22.005u {vtest} 23u {vtest} 23.005u
+ 0 25u 0 25.005u {vtest} 26u {vtest} 26.005u 0 27u 0 27.005u {vtest} 30u {vtest} 30.005u 0
+ 34u 0 34.005u {vtest} 36u {vtest} 36.005u 0 38u 0 38.005u {vtest} 39u {vtest} 39.005u 0
+ 40u 0 40.005u {vtest} 41u {vtest} 41.005u 0 50u 0 50.005u {vtest} 51u {vtest} 51.005u 0
+ 52u 0 52.005u {vtest} 54u {vtest} 54.005u 0 60u 0 60.005u {vtest} 62u {vtest} 62.005u 0
+ 63u 0 63.005u {vtest} 64u {vtest} 64.005u 0 80u 0 80.005u {vtest} 84u {vtest} 84.005u 0
+ 90u 0 90.005u {vtest} 92u {vtest} 92.005u 0 93u 0 93.005u {vtest} 94u {vtest} 94.005u 0
+ 110u 0 110.005u {vtest} 111u {vtest} 111.005u 0 112u 0 112.005u {vtest} 114u {vtest}
+ 114.005u 0 150u 0 150.005u {vtest} 151u {vtest} 151.005u
+ 0 152u 0 152.005u {vtest} 153u {vtest} 153.005u 0
rdata   data_s test_data 50

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

xfe     rf 0 vraw vreg vref vref_ok por_n test_clk test_data probe sel0 sel1 load_en frontend
xlogic  vreg 0 por_n test_clk test_data sel0 sel1 load_en logic

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* The probe error is a magnitude against the die's vraw node, so a probe that
* reads low (a dead mux, a lossy switch) and one that reads high (a wrong
* channel, a leaking source) both raise it. The test load is taken through the
* sink's own branch, the drain current of its series switch MPout, with the
* sign of a current leaving vreg. A reversed sign or a load that does not
* switch lands below 2.85 uA, and one that stays on while switched off lands
* above 10 nA, which the off figure takes as a magnitude.
.control
set num_threads=1
save v(probe) v(vraw) v(vreg) v(por_n) @m.xfe.xtest.xmpout.msky130_fd_pr__pfet_01v8[id]
tran 10n 170u 0 20n

let probe_diff = abs(v(probe) - v(vraw))
meas tran probe_off_volts avg v(probe) from=34u to=36u
meas tran probe_err_volts avg probe_diff from=46u to=48u
meas tran load_on_amps avg @m.xfe.xtest.xmpout.msky130_fd_pr__pfet_01v8[id] from=146u to=148u
meas tran load_off_amps avg @m.xfe.xtest.xmpout.msky130_fd_pr__pfet_01v8[id] from=166u to=168u

* vreg read from a pad left at vraw, then from a discharged pad
let vreg_diff = abs(v(probe) - v(vreg))
meas tran vreg_min_a min v(vreg) from=63.5u to=83.5u
meas tran vreg_max_a max v(vreg) from=63.5u to=83.5u
meas tran porn_min_a min v(por_n) from=63.5u to=83.5u
meas tran vreg_err_a avg vreg_diff from=82.5u to=83.5u
meas tran vreg_min_b min v(vreg) from=93.5u to=113.5u
meas tran vreg_max_b max v(vreg) from=93.5u to=113.5u
meas tran porn_min_b min v(por_n) from=93.5u to=113.5u
meas tran vreg_err_b avg vreg_diff from=112.5u to=113.5u

let probe_off_mv = 1e3 * probe_off_volts
let probe_err_mv = 1e3 * probe_err_volts
let iload_on_ua  = 1e6 * load_on_amps
let iload_off_na = 1e9 * abs(load_off_amps)
echo "probe_off_mv = $&probe_off_mv"
echo "probe_err_mv = $&probe_err_mv"
echo "iload_on_ua = $&iload_on_ua"
echo "iload_off_na = $&iload_off_na"

* lower and higher of the two reads
let probe_vreg_min    = (vreg_min_a + vreg_min_b - abs(vreg_min_a - vreg_min_b))/2
let probe_vreg_max    = (vreg_max_a + vreg_max_b + abs(vreg_max_a - vreg_max_b))/2
let probe_vreg_err_mv = 1e3*(vreg_err_a + vreg_err_b + abs(vreg_err_a - vreg_err_b))/2
let porn_probe_min    = (porn_min_a + porn_min_b - abs(porn_min_a - porn_min_b))/2
echo "probe_vreg_min = $&probe_vreg_min"
echo "probe_vreg_max = $&probe_vreg_max"
echo "probe_vreg_err_mv = $&probe_vreg_err_mv"
echo "porn_probe_min = $&porn_probe_min"
.endc

.end
