loadstep: regulated rail at no load and through a 3 uA load step
* ==============================================================================
* loadstep.spice : regulator at light load and under a load step
* ==============================================================================

.include ../spice/supply.spice

.include leakage.spice

.param iload = 3e-6
.param ton   = 40u
.param toff  = 60u
.param tstop = 80u
.param tedge = 5n

* ------------------------------------------------------------------------------
* Forced raw rail and reference
* ------------------------------------------------------------------------------

vsrc    src   0    pwl(0 0 10u {vdd})
rsrc    src   vraw 1
cw_vraw vraw  0    20p

vrefs   refs  0    {vref}
rref    refs  vref 10k
rok     vraw  vref_ok 10k

xsup    vraw vreg vref vref_ok por_h por_n 0 supply

* ------------------------------------------------------------------------------
* Tag load: no load, 3 uA step, no load again
* ------------------------------------------------------------------------------

cload   vreg  0    10p
istep   vreg  0    pwl(0 0 {ton} 0 {ton + tedge} {iload} {toff} {iload} {toff + tedge} 0)
xleak   vreg  0    leakage
cpor    por_n 0    5f

.tran 20n {tstop} 0 20n uic

.control
set num_threads=1
save vreg por_n
run

* Windows are typed in, so they must follow ton and toff above.
let tend = time[length(time)-1] - 10n
meas tran trel when v(por_n)=0.5 rise=1
meas tran vnoload max v(vreg) from=trel to=40u
meas tran vonmin min v(vreg) from=40u to=60u
meas tran voffmax max v(vreg) from=60u to=tend
meas tran pornmin min v(por_n) from=40u to=tend
meas tran pornend find v(por_n) at=tend

echo "vreg_noload_max = $&vnoload"
echo "vreg_step_min = $&vonmin"
echo "vreg_step_max = $&voffmax"
echo "por_n_step_min = $&pornmin"
echo "por_n = $&pornend"
.endc
.end
