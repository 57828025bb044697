* ==============================================================================
* overstep.spice : running tag hit by a step to +10 dBm
* ==============================================================================

.include ../spice/frontend.spice
.include logic.spice
.include antenna.spice

.param pav_start_dbm = -6
.param pav_dbm       = 10
.param iload         = 3e-6

* The raw rail starts this far below the corner's clamp at 1 uA, as a tag
* that runs just below the limiter's knee.
.param vbelow        = 0.1

* The step lands on a whole number of RF periods, so the two sources stay in
* phase and their sum is one sine of the final amplitude. It comes 50 ns after
* the start, while the shunt is still off and its gate sits at its DC level,
* which is the worst case for a tag that runs below the limiter's knee.
.param nstep = 46
.param tstep = {nstep / ant_f}
.param amp_start = {sqrt(8 * ant_re * 1e-3 * pwr(10, pav_start_dbm / 10))}
.param amp_final = {sqrt(8 * ant_re * 1e-3 * pwr(10, pav_dbm / 10))}

* The figures are peaks held to limits some tens of mV away, as in the
* overdrive deck.
.option reltol = 1e-3

* ------------------------------------------------------------------------------
* Stepped antenna
* ------------------------------------------------------------------------------

* Same series network as the generated antenna, with a second source in series
* that starts at the step.
vrun    emf_run  0        sin(0 {amp_start} {ant_f} 0 0 0)
vstep   emf      emf_run  sin(0 {amp_final - amp_start} {ant_f} {tstep} 0 0)
rant    emf      ant_a    {ant_re - 6.2831853 * ant_f * ant_l / ant_q}
lant    ant_a    ant_b    {ant_l}
rloss   ant_b    rf       {6.2831853 * ant_f * ant_l / ant_q}

* step time as a node voltage, read by the measures
vmark   step_time  0  {tstep}

* ------------------------------------------------------------------------------
* Die and tester
* ------------------------------------------------------------------------------

xdut    rf  0  vraw  vreg  vref_die  vref_ok  por_n  test_clk  test_data  probe  sel0  sel1  load_en  frontend
xlogic  vreg  0  por_n  test_clk  test_data  sel0  sel1  load_en  logic

* die storage
cstore  vraw  0  20p

vref    vref_src  0  {vref}
rref    vref_src  vref_die  10k
vok     ok_src  0  1.2
rok     ok_src  vref_ok  10k

rclk    test_clk   0  50
rdata   test_data  0  50
rprobe  probe  0  1meg
cprobe  probe  0  10p

* tag load
cvreg   vreg  0  10p
iload   vreg  0  {iload}

* ------------------------------------------------------------------------------
* Start below the knee
* ------------------------------------------------------------------------------

* A copy of the limiter fed by 1 uA sits in the operating point at this
* corner's clamp (its clamp_low_current figure: 1.36 V at ff_hot to 1.82 V at
* ss_cold), and the raw rail starts vbelow under it. The pump nodes start at
* their share of the raw rail, because pumps that start empty lift vraw by
* 0.4 V and turn the shunt on before the step. Switches hold the four nodes
* in the operating point and open at 1 ns; the reset starts asserted, as in
* the rf deck.
xclamp  vclamp    0  limiter
iclamp  0         vclamp  1u
bstart  start     0  v = v(vclamp) - {vbelow}
ba1     a1_start  0  v = v(start) / 4
bv1     v1_start  0  v = v(start) / 2
ba2     a2_start  0  v = 3 * v(start) / 4
vhold   hold      0  pwl(0 1 1n 0)
shraw   start     vraw           hold  0  hold_switch
sha1    a1_start  xdut.xmult.a1  hold  0  hold_switch
shv1    v1_start  xdut.xmult.v1  hold  0  hold_switch
sha2    a2_start  xdut.xmult.a2  hold  0  hold_switch
.model  hold_switch  sw(vt=0.5 ron=1 roff=1e13)
.ic v(vreg)=0.95 v(por_n)=0

.control
set num_threads = 1
save v(step_time) v(vclamp) v(vraw) v(xdut.xmult.a1) v(xdut.xmult.v1) v(xdut.xmult.a2)
tran 27.3p 2u 0 27.3p

* A run that stops short prints no figure.
let tend = 0
let tend = vecmax(time)
if tend < 1.999u
  echo "overstep: transient stopped at $&tend s"
  quit 1
end

* A rail that still rises at the end of the run has not shown the step's
* peak, so such a run prints no figure: the mean over the last 0.25 us may
* not lie more than 1 mV above that over the 0.25 us before.
meas tran vraw_tail1 avg v(vraw) from=1.5u to=1.75u
meas tran vraw_tail2 avg v(vraw) from=1.75u to=2u
let vraw_rise = vraw_tail2 - vraw_tail1
if vraw_rise > 1m
  echo "overstep: vraw still rises by $&vraw_rise V over the last 0.25 us"
  quit 1
end

* samples from the step on
let tstep = v(step_time)[0]
let after = time ge tstep

* raw rail before and after the step
let vraw_pre      = vecmax(v(vraw) * (1 - after))
let vraw_step_max = vecmax(v(vraw) * after)

* multiplier transistor terminal pairs, bulks on vss
let a1 = v(xdut.xmult.a1)
let v1 = v(xdut.xmult.v1)
let a2 = v(xdut.xmult.a2)
let vr = v(vraw)
let dev_m1 = vecmax(abs(a1) * after)
let dev_m2 = max(vecmax(abs(a1 - v1) * after), max(vecmax(abs(a1) * after), vecmax(abs(v1) * after)))
let dev_m3 = max(vecmax(abs(v1 - a2) * after), max(vecmax(abs(v1) * after), vecmax(abs(a2) * after)))
let dev_m4 = max(vecmax(abs(a2 - vr) * after), max(vecmax(abs(a2) * after), vecmax(abs(vr) * after)))
let dev_step_vmax = max(max(dev_m1, dev_m2), max(dev_m3, dev_m4))

echo "vraw_step_max = $&vraw_step_max"
echo "dev_step_vmax = $&dev_step_vmax"
echo "vraw_pre = $&vraw_pre"
let vraw_start = v(vraw)[0]
let vclamp_1u = v(vclamp)[0]
echo "vraw_start = $&vraw_start"
echo "vclamp_1u = $&vclamp_1u"
echo "dev_m1 = $&dev_m1"
echo "dev_m2 = $&dev_m2"
echo "dev_m3 = $&dev_m3"
echo "dev_m4 = $&dev_m4"
.endc

.end
