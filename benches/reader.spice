* ==============================================================================
* reader.spice : running tag through one low of the reader's carrier
* ==============================================================================

.include ../spice/frontend.spice
.include logic.spice
.include antenna.spice

.param pav_dbm = -6
.param iload   = 3e-6
.param depth   = 1
.param pw      = 2u
.param tedge   = 20n
.param tail    = 1.5u
.param ipre    = 45e-6

* The low's half-depth points are pw apart, as the air interface measures it.
* The reset releases in the first 0.2 us, so the low starts at 0.5 us.
.param tlow  = 0.5u

* The figures are peaks and troughs held to limits some tens of mV away, as
* in the overdrive deck.
.option reltol = 1e-3

* ------------------------------------------------------------------------------
* Modulated antenna
* ------------------------------------------------------------------------------

* Same series network as the generated antenna, with the carrier scaled by
* the envelope node.
venv    env  0  pwl(0 1 {tlow - tedge / 2} 1 {tlow + tedge / 2} {1 - depth}
+               {tlow + pw - tedge / 2} {1 - depth} {tlow + pw + tedge / 2} 1)
bemf    emf  0  v = {sqrt(8 * ant_re * 1e-3 * pwr(10, pav_dbm / 10))} * v(env) * sin(6.2831853 * {ant_f} * time)
rant    emf      ant_a    {ant_re - 6.2831853 * ant_f * ant_l / ant_q}
lant    ant_a    ant_b    {ant_l}
rloss   ant_b    rf       {6.2831853 * ant_f * ant_l / ant_q}

* times of the low as node voltages, read by the measures
vmark   low_time   0  {tlow}
vback   back_time  0  {tlow + pw}

* ------------------------------------------------------------------------------
* Die and tester
* ------------------------------------------------------------------------------

xdut    rf  0  vraw  vreg  vref_die  vref_ok  por_n  test_clk  test_data  probe  sel0  sel1  load_en  frontend
xlogic  vreg  0  por_n  test_clk  test_data  sel0  sel1  load_en  logic

* die storage
cstore  vraw  0  20p

vref    vref_src  0  {vref}
rref    vref_src  vref_die  10k
* The bandgap's ready flag rises after 50 ns, so the controller sees a real
* reset and release before the low.
vok     ok_src  0  pwl(0 0 50n 0 60n 1.2)
rok     ok_src  vref_ok  10k

rclk    test_clk   0  50
rdata   test_data  0  50
rprobe  probe  0  1meg
cprobe  probe  0  10p

* tag load
cvreg   vreg  0  10p
iload   vreg  0  {iload}

* Start near the operating point, as the rf deck does: a current about that
* of the pumps at -6 dBm holds vraw on the limiter in the operating point and
* fades as the antenna rings up. The pumps start at their share of vraw.
ipre    0  vraw  pwl(0 {ipre} 20n 0)

.tran 27.3p {tlow + pw + tedge + tail} 0 27.3p

.control
set num_threads = 1
save v(low_time) v(back_time) v(vraw) v(vreg) v(por_n) v(xdut.xmult.a1) v(xdut.xmult.v1) v(xdut.xmult.a2)
run

* A run that stops short prints no figure.
let tend  = 0
let tend  = vecmax(time)
let tneed = v(back_time)[0] + 1u
if tend < tneed
  echo "reader: transient stopped at $&tend s"
  quit 1
end

* samples from just before the low to the end
let tlow  = v(low_time)[0]
let tback = v(back_time)[0]
let inlow = time ge (tlow - 0.1u)
let after = time ge tback
let outside = 1 - inlow

* raw rail
let vraw_pre   = vecmax(v(vraw) * outside)
let vraw_min   = -vecmax(-v(vraw) * inlow - 10 * outside)
let vraw_max   = vecmax(v(vraw) * inlow)

* regulated rail and reset from the low on
let vreg_min = -vecmax(-v(vreg) * inlow - 10 * outside)
let vreg_max = vecmax(v(vreg) * inlow)
let vreg_end = v(vreg)[length(time) - 1]

* por_n sits at vreg while released, so a reset is por_n below half of vreg
let porn_ratio = v(por_n) / max(v(vreg), 0.05)
let porn_ratio_min = -vecmax(-porn_ratio * inlow - 10 * outside)
let porn_pre = -vecmax(-v(por_n) * outside * (time ge 0.3u) - 10 * (time lt 0.3u) - 10 * inlow)

* multiplier transistor terminal pairs, bulks on vss
let a1 = v(xdut.xmult.a1)
let v1 = v(xdut.xmult.v1)
let a2 = v(xdut.xmult.a2)
let vr = v(vraw)
let dev_m1 = vecmax(abs(a1) * after)
let dev_m2 = max(vecmax(abs(a1 - v1) * after), max(vecmax(abs(a1) * after), vecmax(abs(v1) * after)))
let dev_m3 = max(vecmax(abs(v1 - a2) * after), max(vecmax(abs(v1) * after), vecmax(abs(a2) * after)))
let dev_m4 = max(vecmax(abs(a2 - vr) * after), max(vecmax(abs(a2) * after), vecmax(abs(vr) * after)))
let dev_vmax = max(max(dev_m1, dev_m2), max(dev_m3, dev_m4))

echo "vraw_pre = $&vraw_pre"
echo "vraw_min = $&vraw_min"
echo "vraw_max = $&vraw_max"
echo "vreg_min = $&vreg_min"
echo "vreg_max = $&vreg_max"
echo "vreg_end = $&vreg_end"
echo "porn_pre = $&porn_pre"
echo "porn_ratio_min = $&porn_ratio_min"
echo "dev_vmax = $&dev_vmax"
.endc

.end
