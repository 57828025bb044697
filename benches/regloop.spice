* ==============================================================================
* regloop.spice : regulator loop gain opened at the pass device's gate
* ==============================================================================
* python3 -m daelix.loopgain runs this deck on a copy of the regulator whose
* pass device has its gate on pass_gate, and adds the raw-rail levels and the
* two AC runs. Every loop of the regulator passes through that gate.

.include ../spice/supply.spice
.include leakage.spice

* raw rail forced through the tester's 1 ohm
vsrc    src   0     {vraw_loop}
rsrc    src   vraw  1
cw_vraw vraw  0     20p

* reference and its valid flag
vrefs   refs  0     {vref}
rref    refs  vref  10k
rok     vraw  vref_ok 10k

xsup    vraw vreg vref vref_ok por_h por_n 0 supply

* tag load and the logic's leakage
cload   vreg  0     10p
iload   vreg  0     {iload}
xleak   vreg  0     leakage
cpor    por_n 0     5f

* injection at the pass gate
vinj    xsup.xreg.pass_gate  xsup.xreg.pg  dc 0 ac 0
iinj    0  xsup.xreg.pass_gate  dc 0 ac 0

.nodeset v(por_h)=0
