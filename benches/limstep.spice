* ==============================================================================
* limstep.spice : limiter on storage, multiplier current stepped up
* ==============================================================================

* The -6 dBm surplus is taken from the rf deck, whose pre-charge of 45 uA
* stands for the pumps' current at -6 dBm, less the 3 uA load and about 1 uA
* of regulator, bias and reset current. 2.5 mA is the multiplier's highest
* current into the storage at +10 dBm.
.param isurplus = 40e-6
.param istep    = 2.5e-3
.param tstep    = 20e-9
.param trise    = 1e-9
.param cstore   = 20p

* ------------------------------------------------------------------------------
* Limiter fed by a current, the multiplier's stand-in
* ------------------------------------------------------------------------------
iin    0     vraw  pwl(0 {isurplus} {tstep} {isurplus} {tstep + trise} {istep})
cst    vraw  0     {cstore}
xlim   vraw  0     limiter

* step time as a node voltage, read by the measures
vmark  step_time  0  {tstep}

.control
set num_threads = 1
save v(vraw) v(step_time)
tran 10p 100n

* A run that stops short prints no figure.
let tend = 0
let tend = vecmax(time)
if tend < 99.9n
  echo "limstep: transient stopped at $&tend s"
  quit 1
end

let tstep = v(step_time)[0]
let after = time ge tstep
let vraw_start = v(vraw)[0]
let vraw_peak = vecmax(v(vraw) * after)
echo "vraw_start = $&vraw_start"
echo "vraw_peak = $&vraw_peak"
.endc

.end
