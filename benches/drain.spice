drain: current drawn from the raw rail by each block with the carrier off
* ==============================================================================
* drain.spice : raw-rail current budget through a reader's low
* ==============================================================================

.include ../spice/frontend.spice
.include logic.spice
.include antenna.spice

.param iload  = 3e-6
.param vtop   = 1.30
.param vfloor = 1.20

* carrier off, the antenna left as its series network
.param pav_dbm = -200

* ------------------------------------------------------------------------------
* Raw rail held under the clamp, then at the regulator's floor
* ------------------------------------------------------------------------------

* The top level sits just under the hot corner's clamp, where every corner's
* limiter is still below its knee. Each level is held for 20 us, so the slow
* nodes of the bias and the reset settle and the figures are leakage rather
* than charge.
vsrc    src   0     pwl(0 0 10u {vtop} 40u {vtop} 42u {vfloor} 70u {vfloor})
rsrc    src   vraw  1

* one sense source a block
vmult   vraw  vr_mult  0
vlim    vraw  vr_lim   0
vsup    vraw  vr_sup   0
vtest   vraw  vr_test  0

* ------------------------------------------------------------------------------
* Blocks of the front end, joined as in the top level
* ------------------------------------------------------------------------------

xant    rf  0  antenna
xmult   rf  vr_mult  0  multiplier
xlim    vr_lim  0  limiter
xsup    vr_sup  vreg  vref_die  vref_ok  por_h  por_n  0  supply
xtest   vr_test  vreg  sel0  sel1  load_en  por_h    probe  test_clk  test_data  0  testif

vref    vref_src  0  {vref}
rref    vref_src  vref_die  10k
rok     vraw  vref_ok  10k

* controller idle: outputs low through the kit inverters, leakage on vreg
xsel0   0  0  0  vreg  vreg  sel0_n  sky130_fd_sc_hd__inv_1
xsel0b  sel0_n  0  0  vreg  vreg  sel0  sky130_fd_sc_hd__inv_1
xsel1   0  0  0  vreg  vreg  sel1_n  sky130_fd_sc_hd__inv_1
xsel1b  sel1_n  0  0  vreg  vreg  sel1  sky130_fd_sc_hd__inv_1
xload   0  0  0  vreg  vreg  load_n  sky130_fd_sc_hd__inv_1
xloadb  load_n  0  0  vreg  vreg  load_en  sky130_fd_sc_hd__inv_1
xleak   vreg  0  leakage

rclk    test_clk   0  50
rdata   test_data  0  50
rprobe  probe  0  1meg
cprobe  probe  0  10p

* tag load
cvreg   vreg  0  10p
iload   vreg  0  {iload}


.control
set num_threads = 1
save vmult#branch vlim#branch vsup#branch vtest#branch vreg por_n
tran 20n 70u 0 20n
let tend = 0
let tend = vecmax(time)
if tend < 69.9u
  echo "drain: transient stopped at $&tend s"
  quit 1
end
meas tran mult_top  avg i(vmult) from=35u to=40u
meas tran lim_top   avg i(vlim)  from=35u to=40u
meas tran sup_top   avg i(vsup)  from=35u to=40u
meas tran test_top  avg i(vtest) from=35u to=40u
meas tran mult_floor  avg i(vmult) from=65u to=70u
meas tran lim_floor   avg i(vlim)  from=65u to=70u
meas tran sup_floor   avg i(vsup)  from=65u to=70u
meas tran test_floor  avg i(vtest) from=65u to=70u
meas tran vreg_floor  avg v(vreg)  from=65u to=70u
meas tran porn_floor  avg v(por_n) from=65u to=70u
let mult_top_ua = 1e6 * mult_top
let lim_top_ua  = 1e6 * lim_top
let sup_top_ua  = 1e6 * sup_top
let test_top_ua = 1e6 * test_top
let mult_floor_ua = 1e6 * mult_floor
let lim_floor_ua  = 1e6 * lim_floor
let sup_floor_ua  = 1e6 * sup_floor
let test_floor_ua = 1e6 * test_floor
let total_top_ua = mult_top_ua + lim_top_ua + sup_top_ua + test_top_ua
let total_floor_ua = mult_floor_ua + lim_floor_ua + sup_floor_ua + test_floor_ua
echo "mult_top_ua = $&mult_top_ua"
echo "lim_top_ua = $&lim_top_ua"
echo "sup_top_ua = $&sup_top_ua"
echo "test_top_ua = $&test_top_ua"
echo "total_top_ua = $&total_top_ua"
echo "mult_floor_ua = $&mult_floor_ua"
echo "lim_floor_ua = $&lim_floor_ua"
echo "sup_floor_ua = $&sup_floor_ua"
echo "test_floor_ua = $&test_floor_ua"
echo "total_floor_ua = $&total_floor_ua"
echo "vreg_floor = $&vreg_floor"
echo "por_n_floor = $&porn_floor"
.endc
.end
