* ==============================================================================
* onset.spice : whole circuit from RF onset at -6 dBm
* ==============================================================================

* The agreement bench runs this deck on the corner's netlist and passes its
* figures on, beside its own comparison with the model.

.include ../spice/frontend.spice
.include logic.spice
.include antenna.spice

.param pav_dbm = -6
.param iload   = 3e-6

* The figures are levels held to limits some tens of mV away and times held
* to 10 us, as in the overdrive deck.
.option reltol = 1e-3

* From empty nodes at ff_hot the test load's long-channel diode stack stalled
* the step control at 0.56 us (time step too small). A 1e15 ohm shunt on every
* node lets it through. With the storage cell the trapezoidal rule stalled
* again at 40 fs on a regulator node, so the deck integrates with gear, which
* gave the same figures within 0.6 mV on the circuit without the storage.
.option rshunt = 1e15 method = gear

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

* ------------------------------------------------------------------------------
* Tag load
* ------------------------------------------------------------------------------

* The tag's 3 uA comes on with the RF. It is faded in over the first 50 mV of
* vreg, because a plain current source would pull the empty rail below ground.
cvreg   vreg  0  10p
bload   vreg  0  i = {iload} * tanh(max(v(vreg), 0) / 0.05)

* ------------------------------------------------------------------------------
* RF onset
* ------------------------------------------------------------------------------

* Every node starts at 0 V (uic), so the sine steps on at t = 0 into empty
* pumps and storage, and por_n starts low with the reset asserted.

.control
set num_threads = 1
save v(vraw) v(vreg) v(por_n)

* first step of 1 ps, as in the overdrive deck
tran 1p 8u 0 27.3p uic

* A run that stops short prints no figure.
let tend = 0
let tend = vecmax(time)
if tend < 7.999u
  echo "onset: transient stopped at $&tend s"
  quit 1
end

* times from onset
meas tran t_rail when v(vreg) = 1.14 rise = 1
meas tran t_por  when v(por_n) = 0.6 rise = 1
if t_rail < 0
  echo "onset: vreg never reached 1.14 V"
  quit 1
end
if t_por < 0
  echo "onset: the reset was never released"
  quit 1
end

* vreg after release and after first reaching 1.14 V
let after_por  = time ge t_por
let after_rail = time ge t_rail
let onset_vreg_max = vecmax(v(vreg) * after_por)
let onset_vreg_min = -vecmax(-(v(vreg) * after_rail + 10 * (1 - after_rail)))
let onset_vraw_max = vecmax(v(vraw))

let t_rail_us = t_rail * 1e6
let t_por_us  = t_por * 1e6
echo "vreg_max = $&onset_vreg_max"
echo "vreg_min = $&onset_vreg_min"
echo "t_rail_us = $&t_rail_us"
echo "t_por_us = $&t_por_us"
echo "vraw_max = $&onset_vraw_max"

* waveforms for the datasheet
wrdata onset.txt v(vraw) v(vreg) v(por_n)
.endc

.end
