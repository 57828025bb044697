quiescent: current drawn from the forced raw rail with no load, reset released
* ==============================================================================
* quiescent.spice : bias, regulator and reset supply current
* ==============================================================================

.include ../spice/supply.spice

.include leakage.spice

.param iload=0

* raw rail forced through the tester's 1 ohm
vsrc   src   0    pwl(0 0 10u {vdd})
rsrc   src   vraw 1
cw_vraw vraw 0    20p

* reference and its valid flag
vrefs  refs  0    {vref}
rref   refs  vref 10k
rok    vraw  vref_ok 10k

xsup   vraw vreg vref vref_ok por_h por_n 0 supply


* tag load capacitor and the logic's leakage
cload  vreg  0    10p
iload  vreg  0    {iload}
xleak  vreg  0    leakage
cpor   por_n 0    5f

.control
set num_threads=1
save vsrc#branch por_n vreg
tran 0.5u 300u uic
meas tran isrc avg i(vsrc) from=200u to=300u
meas tran porn avg v(por_n) from=200u to=300u
let iq_ua = -1e6*isrc
echo "iq_ua = $&iq_ua"
.endc
.end
