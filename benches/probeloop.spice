probeloop: probe buffer loop gain from the closed-loop response at vreg
* ==============================================================================
* probeloop.spice : probe buffer loop gain, phase margin and crossover
* ==============================================================================

.param vtest = 1.19
.param cpad  = 10p

* ------------------------------------------------------------------------------
* Tester and pins
* ------------------------------------------------------------------------------

* raw rail forced through the tester's 1 ohm
vsrc    src   0    {vdd}
rsrc    src   vraw 1

* vreg held at its regulated level, carrying the AC stimulus
vregs   vregs 0    dc {vtest} ac 1
rreg    vregs vreg 1

* channel 2 (vreg) selected, reset released, load off
vporh   por_h   0  0
vsel0   sel0    0  0
vsel1   sel1    0  {vtest}
vload   load_en 0  0
rclk    test_clk  0 50
rdata   test_data 0 50

* tester's 1 Mohm and the pad, or a probe card
rprobe  probe 0    1meg
cprobe  probe 0    {cpad}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

xbias   vraw ib_ota ib_por  0 bias
xota    ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpor    ib_por ib_por 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtest   vraw vreg sel0 sel1 load_en por_h  probe test_clk test_data 0 testif

.control
set num_threads=1
op
let probe_op = v(probe)
let probe_err_op_mv = 1e3*abs(v(probe) - v(vreg))
let en_reg_op = v(xtest.en_reg)
echo "probe_op = $&probe_op"
echo "probe_err_op_mv = $&probe_err_op_mv"
echo "en_reg_op = $&en_reg_op"

* The buffer is a follower whose inverting input is the pad itself, so the
* closed-loop response H from vreg to the pad gives the loop gain as H/(1-H)
* with the pad, the tester and the mux left in place.
ac dec 40 100 1g
let hcl = v(probe)/v(vreg)
let tloop = hcl/(1 - hcl)
let tmag = abs(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf when tmag=1 fall=last
meas ac phu find tph at=ugf
meas ac tdc find tmag at=1e3
let pm_deg = 180 + phu
let fcross_khz = ugf/1000
let gain_db = 20*log10(tdc)
echo "pm_deg = $&pm_deg"
echo "fcross_khz = $&fcross_khz"
echo "gain_db = $&gain_db"
.endc
.end
