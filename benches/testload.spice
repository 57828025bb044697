testload: test load current at forced rails
* ==============================================================================
* testload.spice : test load current at a forced raw rail
* ==============================================================================

.param vtest = 1.19

* ------------------------------------------------------------------------------
* Forced rails and pins
* ------------------------------------------------------------------------------

* The raw rail rises from 0 so that the bias starts as on the die, and vreg
* is held by the tester at its regulated level.
vsrc    src   0    pwl(0 0 10u {vdd})
rsrc    src   vraw 1
vreg    vregs 0    pwl(0 0 10u {vtest})
rreg    vregs vreg 1

* reset released, every channel open, load switched on at 20 us
vporh   por_h 0    0
vsel0   sel0  0    0
vsel1   sel1  0    0
vload   load_en 0  pwl(0 0 20u 0 20.005u {vtest})
rclk    test_clk  0 50
rdata   test_data 0 50
rprobe  probe 0    1meg
cprobe  probe 0    10p

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

xbias   vraw ib_ota ib_por  0 bias
xota    ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpor    ib_por ib_por 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtest   vraw vreg sel0 sel1 load_en por_h  probe test_clk test_data 0 testif

.tran 20n 40u 0 20n uic

* The load is taken as in the testmode bench, through the drain current of
* its series switch MPout, with the sign of a current leaving vreg.
.control
set num_threads=1
save @m.xtest.xmpout.msky130_fd_pr__pfet_01v8[id]
run
meas tran load_on_amps avg @m.xtest.xmpout.msky130_fd_pr__pfet_01v8[id] from=35u to=40u
meas tran load_off_amps avg @m.xtest.xmpout.msky130_fd_pr__pfet_01v8[id] from=15u to=20u
let iload_on_ua  = 1e6 * load_on_amps
let iload_off_na = 1e9 * abs(load_off_amps)
echo "iload_on_ua = $&iload_on_ua"
echo "iload_off_na = $&iload_off_na"
.endc
.end
