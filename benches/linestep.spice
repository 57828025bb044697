linestep: raw rail ramped from 1.1 to 1.95 V at 2 V/us behind the multiplier
* ==============================================================================
* linestep.spice : regulator through the raw-rail surge at RF onset
* ==============================================================================

.include ../spice/supply.spice

.include leakage.spice

.param iload = 3e-6
.param tstep = 40u
.param vlow  = 1.1
.param vhigh = 1.95
.param slope = 2e6

* Output resistance of the multiplier at -6 dBm on the bench antenna, from
* the multiplier alone with vraw held through 1 ohm at 1.4 and 1.7 V for 4 us
* (delivered current averaged over the last microsecond): 42.56 and 40.68 uA
* at tt, 47.72 and 46.04 uA at ss_cold, 29.64 and 27.93 uA at ff_hot, so
* 160, 179 and 176 kohm. The lowest, 160 kohm, lets vraw follow the ramp
* closest.
.param rmult = 160k

* vraw is held at 1.1 V through 1 ohm until the ramp starts, when that path
* opens and the 160 kohm is left. A first run reads the held source's current
* there, which the second run feeds in beside the source, so that vraw stays
* at 1.1 V as the path opens. Any current that the regulator takes beyond its
* rest, a sink or a boost, then slows vraw as it would slow the pumps.
.param irest = 0

* ------------------------------------------------------------------------------
* Multiplier stand-in and reference
* ------------------------------------------------------------------------------

vsrc    src   0    pwl(0 0 10u {vlow} {tstep} {vlow} {tstep + (vhigh - vlow)/slope} {vhigh})
rsrc    src   vraw {rmult}
shold   src   vraw hold 0 swhold
vhold   hold  0    pwl(0 1 {tstep} 1 {tstep + 1n} 0)
.model  swhold sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
irest   0     vraw {irest}

* The die's 20 pF storage is left out, since the pumps' surplus that charges
* it at onset is what the ramp stands for.
cw_vraw vraw  0    1p

vrefs   refs  0    {vref}
rref    refs  vref 10k
rok     vraw  vref_ok 10k

xsup    vraw vreg vref vref_ok por_h por_n 0 supply

* ------------------------------------------------------------------------------
* Tag load
* ------------------------------------------------------------------------------

cload   vreg  0    10p
iload   vreg  0    {iload}
xleak   vreg  0    leakage
cpor    por_n 0    5f

.tran 5n {tstep + 20u} 0 5n uic

* At 1.1 V the pass device is in dropout and vreg rests near 1.09 V, so the
* low figure is taken from vreg's first rise through 1.14 V after the ramp
* starts, and the high figure from the ramp's start.
.control
set num_threads=1
save vreg vraw por_n vsrc#branch
run
meas tran idraw find i(vsrc) at=39.9u
let irest_run = -idraw
let irest_ua = 1e6*irest_run
echo "irest_ua = $&irest_ua"
alterparam irest = $&irest_run
reset
run

let tend = time[length(time)-1] - 10n
meas tran vraw_start find v(vraw) at=39.9u
meas tran porn_start find v(por_n) at=39.9u
meas tran tin when v(vreg)=1.14 rise=1 td=40u
meas tran vmax max v(vreg) from=40u to=tend
meas tran vmin min v(vreg) from=tin to=tend
meas tran vraw_end find v(vraw) at=tend

echo "vraw_start = $&vraw_start"
echo "por_n_start = $&porn_start"
echo "vreg_max = $&vmax"
echo "vreg_min = $&vmin"
echo "vraw_end = $&vraw_end"
.endc
.end
