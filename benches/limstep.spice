* ==============================================================================
* limstep.spice : limiter on storage, multiplier current stepped up
* ==============================================================================

* The -6 dBm surplus is taken from the rf deck, whose pre-charge of 45 uA
* stands for the pumps' current at -6 dBm, less the 3 uA load and about 1 uA
* of regulator, bias and reset current. The multiplier pushes 2 to 5 mA into
* the storage at +10 dBm when the rail sits below the knee.
.param isurplus = 40e-6
.param istep    = 5e-3
.param tstep    = 20e-9
.param trise    = 1e-9
.param cstore   = 120p

* A disarmed run starts this far below the knee at 40 uA, with every inner node
* settled there, as after a reader's low; zero starts on the clamp.
.param disarm   = 0.3
.param vstart   = 0

* ------------------------------------------------------------------------------
* Limiter fed by a current, the multiplier's stand-in
* ------------------------------------------------------------------------------
iin    0     vraw  pwl(0 {isurplus} {tstep} {isurplus} {tstep + trise} {istep})
cst    vraw  0     {cstore}
xlim   vraw  0     limiter

* step time and depth as node voltages, read by the measures
vmark  step_time  0  {tstep}
vdepth depth      0  {disarm}

.ic v(vraw)={vstart}

.control
set num_threads = 1

* knee at the surplus, then the start below it
dc iin 0 100u 1u
let knee = 0
meas dc knee find v(vraw) at = 40u
if knee < 0.5
  echo "limstep: no knee found"
  quit 1
end
let start = knee - v(depth)[0]
set start = "$&start"
echo "vraw_knee = $&knee"
alterparam vstart = $start
reset

save v(vraw) v(step_time)
tran 100p 2.2u

* A run that stops short prints no figure.
let tend = 0
let tend = vecmax(time)
if tend < 2.199u
  echo "limstep: transient stopped at $&tend s"
  quit 1
end

let tstep = v(step_time)[0]
let after = time ge tstep
let vraw_start = v(vraw)[0]
let vraw_peak = vecmax(v(vraw) * after)
let vraw_low = vecmin(v(vraw) + 10 * (1 - after))
echo "vraw_start = $&vraw_start"
echo "vraw_peak = $&vraw_peak"
echo "vraw_low = $&vraw_low"
.endc

.end
