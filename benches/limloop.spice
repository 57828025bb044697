* ==============================================================================
* limloop.spice : limiter loop gain, clamp and leakage
* ==============================================================================

.param ishunt = 1e-5

* the die's storage in all, the storage cell's 100 pF beside the bench's 20 pF
.param cstore = 120p

* ------------------------------------------------------------------------------
* Limiter fed by a current, the multiplier's stand-in
* ------------------------------------------------------------------------------
iin    0     vraw  dc {ishunt} ac 1
cst    vraw  0     {cstore}
xlim   vraw  0     limiter

* ------------------------------------------------------------------------------
* Second copy forced by the tester through 1 ohm, for leakage and current
* ------------------------------------------------------------------------------
vforce vf    0     1.25
rforce vf    vft   1
xleak  vft   0     limiter

.control
set num_threads = 1

* Loop gain. With the rail fed by a current, the characteristic equation at vraw
* is 1 + Y/(s Cst) = 0, where Y is the limiter's admittance, so L = Y/(s Cst).
* The storage capacitor integrates, so |L| falls from infinity at DC and the sweep
* crosses unity; a sweep without a crossing leaves pm_deg unset and the row fails.
ac dec 40 1 100g
let s = j(2 * pi * frequency)
let cval = @cst[capacitance]
let loop = (1 / v(vraw) - s * cval) / (s * cval)
let lmag = mag(loop)
let lph = 180 / pi * cph(loop)
meas ac fcross when lmag = 1 fall = last
meas ac phcross find lph at = fcross
let pm_deg = 180 + phcross
let fcross_mhz = fcross / 1e6
echo "pm_deg = $&pm_deg"
echo "fcross_mhz = $&fcross_mhz"

* clamp voltage at 1 uA and at 1 mA, each from a sweep up from zero whose
* grid holds the point, so the operating points follow one another; each
* figure is printed before the next sweep makes a new current plot
dc iin 0 2u 0.05u
meas dc v1u find v(vraw) at = 1u
let vclamp_1u = v1u
echo "vclamp_1u = $&vclamp_1u"
dc iin 0 1.2m 5u
meas dc v1m find v(vraw) at = 1m
let vclamp_1m = v1m
echo "vclamp_1m = $&vclamp_1m"

* leakage and tester current at the forced rail
dc vforce 1.2 1.95 0.05
meas dc i125 find i(vforce) at = 1.25
meas dc i130 find i(vforce) at = 1.30
meas dc i195 find i(vforce) at = 1.95
let ileak_125_na = -i125 * 1e9
let ileak_130_ua = -i130 * 1e6
let iforce_195_ma = -i195 * 1e3
echo "ileak_125_na = $&ileak_125_na"
echo "ileak_130_ua = $&ileak_130_ua"
echo "iforce_195_ma = $&iforce_195_ma"
.endc

.end
