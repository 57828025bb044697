por: reset release and re-assertion on a slow raw-rail ramp up and down
* ==============================================================================
* por.spice : reset release, re-assertion and hysteresis
* ==============================================================================

.include ../spice/supply.spice

.include leakage.spice

.param iload=3e-6 tramp=1m

* raw rail ramped up to the corner's level and back
vsrc   src   0    pwl(0 0 {tramp} {vdd} {1.2*tramp} {vdd} {2.2*tramp} 0)
rsrc   src   vraw 1
cw_vraw vraw 0    20p

* reference and its valid flag
vrefs  refs  0    {vref}
rref   refs  vref 10k
rok    vraw  vref_ok 10k

xsup   vraw vreg vref vref_ok por_h por_n 0 supply


* tag load and the logic's leakage
cload  vreg  0    10p
iload  vreg  0    {iload}
xleak  vreg  0    leakage
cpor   por_n 0    5f

.control
set num_threads=1
save vraw vreg por_n
tran 1u 2.2m uic

* transfer for the datasheet
wrdata por.txt v(vraw) v(vreg) v(por_n)

meas tran vup find v(vreg) when v(por_n)=0.5 rise=1
meas tran vdown find v(vreg) when v(por_n)=0.5 fall=1
let vrise = vup
let vfall = vdown
let hyst_mv = 1000*(vup - vdown)
echo "vrise = $&vrise"
echo "vfall = $&vfall"
echo "hyst_mv = $&hyst_mv"
.endc
.end
