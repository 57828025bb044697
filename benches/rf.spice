* ==============================================================================
* rf.spice : whole circuit at -6 dBm and 3 uA, settled
* ==============================================================================

.include ../spice/frontend.spice
.include logic.spice
.include antenna.spice

.param pav_dbm = -6
.param iload   = 3e-6
.param ipre    = 45e-6

* The pumps' step control sets the run time, and 1e-3 halves it.
.option reltol=1e-3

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
* The bandgap's ready flag rises after 0.2 us, so the reset is asserted at
* the start and the controller sees a real release.
vok     ok_src  0  pwl(0 0 200n 0 210n 1.2)
rok     ok_src  vref_ok  10k

rclk    test_clk   0  50
rdata   test_data  0  50
rprobe  probe  0  1meg
cprobe  probe  0  10p

* tag load
cvreg   vreg  0  10p
iload   vreg  0  {iload}

* Start near the operating point. A current about that of the pumps at -6 dBm
* holds vraw on the limiter in the operating point and fades as the antenna
* rings up, so vraw starts at each corner's own clamp level, and the rails
* settle within 1.5 us; the settling post reads the last 1 us. The reset is
* held by vref_ok rather than by an initial condition on por_n, which would
* load vreg in the operating point and kick it up at the start.
ipre    0  vraw  pwl(0 {ipre} 20n 0)

.control
set num_threads=1
save v(vraw) v(vreg) v(por_n)
tran 27.3p 3u 0 27.3p
linearize v(vraw) v(vreg) v(por_n)
wrdata rf_tail.txt v(vraw) v(vreg) v(por_n)
meas tran vraw_min min v(vraw) from=2u to=3u
meas tran vraw_peak max v(vraw) from=2u to=3u
echo "vraw_low = $&vraw_min"
echo "vraw_high = $&vraw_peak"
.endc
