regulation: regulated rail at the corner's raw rail and 3 uA, dropout at 1.2 V
* ==============================================================================
* regulation.spice : regulated rail and dropout at 3 uA
* ==============================================================================

.include ../spice/supply.spice

.include leakage.spice

.param iload=3e-6

* raw rail forced through the tester's 1 ohm, then lowered to 1.2 V
vsrc   src   0    pwl(0 0 10u {vdd} 80u {vdd} 100u 1.2)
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
save vreg vraw
tran 0.1u 160u uic
meas tran vlow avg v(vreg) from=150u to=160u
meas tran vrawdrop avg v(vraw) from=150u to=160u
meas tran vreg avg v(vreg) from=70u to=80u
let dropout_mv = 1000*(vrawdrop - vlow)
echo "dropout_mv = $&dropout_mv"
.endc
.end
