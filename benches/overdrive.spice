* ==============================================================================
* overdrive.spice : whole circuit from RF onset at +10 dBm
* ==============================================================================

.include ../spice/frontend.spice
.include logic.spice
.include antenna.spice

.param pav_dbm = 10
.param iload   = 0

* The figures are peaks of a few volts held to limits some 40 mV or more away.
* Against the configuration's 1e-4, a relative tolerance of 1e-3 moved every
* figure at tt by under 2 mV and cut the CPU time by more than half.
.option reltol = 1e-3

* ------------------------------------------------------------------------------
* Antenna, die and tester
* ------------------------------------------------------------------------------

xant    rf  0  antenna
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
* RF onset
* ------------------------------------------------------------------------------

* Every node starts at 0 V (uic), so the antenna's sine steps on at t = 0 into
* empty pumps and storage, and por_n starts low with the reset asserted.

.control
set num_threads = 1
save v(rf) v(vraw) v(xdut.xmult.a1) v(xdut.xmult.v1) v(xdut.xmult.a2)

* The run lasts until the raw rail has settled on the clamp, as a rail fed at
* +10 dBm ends: on the 120 pF of storage it nears the clamp with a time
* constant of about 0.9 us at ss_cold, 1.82 V after 8 us. From 4 us on, past
* the stall near 1.1 V that the sense capacitor causes at onset, the run
* pauses every 0.5 us, and it has settled once the mean of vraw over the last
* 0.5 us lies within 1 mV of that over the 0.5 us before. A run that has not
* settled by 8 us, or that stops short, prints no figure.
*
* A first step of 27.3 ps from all-zero nodes stalls at ff_hot (timestep too
* small at the reset comparator's node q1), so the print step, which ngspice
* also takes as its first step, is 1 ps.
stop when time gt 4u
tran 1p 8u 0 27.3p uic
let tend = 0
let tend = vecmax(time)
let settled = 0
let pauses = 0
while pauses < 10
  if tend lt 3.999u
    echo "overdrive: transient stopped at $&tend s"
    quit 1
  end
  let t0 = tend - 1u
  let t1 = tend - 0.5u
  meas tran vraw_tail1 avg v(vraw) from=$&t0 to=$&t1
  meas tran vraw_tail2 avg v(vraw) from=$&t1 to=$&tend
  let vraw_move = vraw_tail2 - vraw_tail1
  if abs(vraw_move) le 1m
    let settled = 1
    break
  end
  if tend ge 7.999u
    break
  end
  let tnext = tend + 0.5u
  delete all
  stop when time gt $&tnext
  resume
  let tend = vecmax(time)
  let tshort = tnext - 0.1u
  if tend lt tshort
    if tend lt 7.999u
      echo "overdrive: transient stopped at $&tend s"
      quit 1
    end
  end
  let pauses = pauses + 1
end
if settled lt 0.5
  echo "overdrive: vraw still moves by $&vraw_move V over the last 0.5 us at $&tend s"
  quit 1
end
let t_settled_us = tend * 1e6
echo "t_settled_us = $&t_settled_us"

* raw rail and pad
let vraw_max = vecmax(v(vraw))
let rf_peak  = vecmax(abs(v(rf)))

* multiplier transistor terminal pairs, bulks on vss
let a1 = v(xdut.xmult.a1)
let v1 = v(xdut.xmult.v1)
let a2 = v(xdut.xmult.a2)
let vr = v(vraw)
let dev_m1   = vecmax(abs(a1))
let dev_m2   = max(vecmax(abs(a1 - v1)), max(vecmax(abs(a1)), vecmax(abs(v1))))
let dev_m3   = max(vecmax(abs(v1 - a2)), max(vecmax(abs(v1)), vecmax(abs(a2))))
let dev_m4   = max(vecmax(abs(a2 - vr)), max(vecmax(abs(a2)), vecmax(abs(vr))))
let dev_vmax = max(max(dev_m1, dev_m2), max(dev_m3, dev_m4))

echo "vraw_max = $&vraw_max"
echo "dev_vmax = $&dev_vmax"
echo "rf_peak = $&rf_peak"
echo "dev_m1 = $&dev_m1"
echo "dev_m2 = $&dev_m2"
echo "dev_m3 = $&dev_m3"
echo "dev_m4 = $&dev_m4"
.endc

.end
