* ==============================================================================
* mult_dc.spice : multiplier alone, 915 MHz antenna, rail held
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Match from the sizing at 4.2 uA into 1.2 V: R_IC 10.58 kohm and C_IC 68.8 fF
* (chip Q 4.19) give a series 571.3 ohm and 2392 ohm. The inductor's Q 30 loss
* of 79.7 ohm is part of Re(Z), so the series resistor is the rest.
.param pav_dbm = -10
.param vhold   = 1.2
.param freq    = 915e6
.param rez     = 571.3
.param lmatch  = 416.0e-9
.param rind    = 79.7
.param rant    = {rez-rind}
.param pav     = {1e-3*pwr(10,pav_dbm/10)}
.param eant    = {sqrt(8*rez*pav)}

* ------------------------------------------------------------------------------
* Antenna and match
* ------------------------------------------------------------------------------
vant   ant   0     sin(0 {eant} {freq})
rant   ant   n1    {rant}
rind   n1    n2    {rind}
lmatch n2    n3    {lmatch}
vsense n3    rf    0

* ------------------------------------------------------------------------------
* Multiplier and held rail
* ------------------------------------------------------------------------------
xdut   rf    vraw  0     multiplier
cstore vraw  0     20p
rforce vraw  vh    1
vhold  vh    0     {vhold}

* fundamental of the chip's voltage and current
bvc    pvc   0     v = v(rf) * cos(2 * pi * freq * time)
bvs    pvs   0     v = v(rf) * sin(2 * pi * freq * time)
bic    pic   0     v = i(vsense) * cos(2 * pi * freq * time)
bis    pis   0     v = i(vsense) * sin(2 * pi * freq * time)

* start near the pumped state so that 2 us settle it
.ic v(xdut.a1) = 0.3 v(xdut.v1) = 0.6 v(xdut.a2) = 0.9 v(vraw) = {vhold}

.control
set num_threads = 1
save i(vhold) v(rf) v(vraw) v(xdut.a1) v(xdut.v1) v(xdut.a2) v(pvc) v(pvs) v(pic) v(pis)
tran 27.3p 2u 0 27.3p

* delivered current over the last microsecond
meas tran idel avg i(vhold) from = 1u to = 2u
let idc_ua = idel * 1e6

* reverse voltage of each diode
let drop2 = v(xdut.v1) - v(xdut.a1)
let drop3 = v(xdut.a2) - v(xdut.v1)
let drop4 = v(vraw) - v(xdut.a2)
meas tran rev1 max v(xdut.a1) from = 1u to = 2u
meas tran rev2 max drop2 from = 1u to = 2u
meas tran rev3 max drop3 from = 1u to = 2u
meas tran rev4 max drop4 from = 1u to = 2u
let vrev_max = max(max(rev1, rev2), max(rev3, rev4))
meas tran vrf_peak max v(rf) from = 1u to = 2u

* chip admittance at the fundamental
meas tran vc avg v(pvc) from = 1u to = 2u
meas tran vs avg v(pvs) from = 1u to = 2u
meas tran ic avg v(pic) from = 1u to = 2u
meas tran is avg v(pis) from = 1u to = 2u
let mag = 4 * (vc * vc + vs * vs)
let gchip = 4 * (ic * vc + is * vs) / mag
let bchip = 4 * (ic * vs - is * vc) / mag
let r_chip_kohm = 1e-3 / gchip
let c_chip_ff = 1e15 * bchip / (2 * pi * 915e6)
let q_chip = bchip / gchip

echo "idc_ua = $&idc_ua"
echo "vrev_max = $&vrev_max"
echo "vrf_peak = $&vrf_peak"
echo "r_chip_kohm = $&r_chip_kohm"
echo "c_chip_ff = $&c_chip_ff"
echo "q_chip = $&q_chip"
.endc

.end
