regloop: regulator loop gain from the closed-loop response at the reference input
* ==============================================================================
* regloop.spice : regulator loop gain, phase margin and crossover
* ==============================================================================

.include ../spice/supply.spice

.include leakage.spice

.param iload=3e-6

* raw rail forced through the tester's 1 ohm
vsrc   src   0    {vdd}
rsrc   src   vraw 1
cw_vraw vraw 0    20p

* reference with the AC stimulus, and its valid flag
vrefs  refs  0    dc {vref} ac 1
rref   refs  vref 10k
rok    vraw  vref_ok 10k

xsup   vraw vreg vref vref_ok por_h por_n 0 supply


* tag load and the logic's leakage
cload  vreg  0    10p
iload  vreg  0    {iload}
xleak  vreg  0    leakage
cpor   por_n 0    5f

.nodeset v(por_h)=0

.control
set num_threads=1
op
let vreg_op = v(vreg)
let porn_op = v(por_n)
echo "vreg_op = $&vreg_op"
echo "porn_op = $&porn_op"
ac dec 40 10 100meg
* The OTA sees vref less vfb, so the closed-loop response H from vref to vfb
* gives the loop gain as H/(1-H) with the divider and its parasitics in place.
let hcl = v(xsup.vfb)/v(vref)
let tloop = hcl/(1-hcl)
let tmag = abs(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf when tmag=1 fall=1
meas ac phu find tph when tmag=1 fall=1
let pm_deg = 180 + phu
let ugf_khz = ugf/1000
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
.endc
.end
