startup: raw-rail ramp from zero, late reference, and release from a soft source
* ==============================================================================
* startup.spice : start-up of bias, regulator and reset
* ==============================================================================

.include ../spice/supply.spice

.include leakage.spice

.param iload=3e-6 tramp=1e-6 vref_late=0
.param tref  = {vref_late > 0.5 ? tramp + 5u : 1n}
.param tok   = {tref + 7u}
.param tstop = {tramp + 40u + 12u*vref_late}
.param tmax  = {max(50n, tramp/500)}

* ------------------------------------------------------------------------------
* Forced raw rail
* ------------------------------------------------------------------------------

vsrc   src   0    pwl(0 0 {tramp} {vdd})
rsrc   src   vraw 1
cw_vraw vraw 0    20p

* The late reference starts 5 us after the raw rail is up and is flagged valid
* 2 us after it settles, as the die's bandgap does on a fast supply.
vrefs  refs  0    pwl(0 {vref_late > 0.5 ? 0 : vref} {tref} {vref_late > 0.5 ? 0 : vref} {tref + 5u} {vref})
rref   refs  vref 10k
vokd   okd   0    pwl(0 0 {vref_late > 0.5 ? tok : tramp} {vref_late > 0.5 ? 0 : vdd} {vref_late > 0.5 ? tok + 100n : tramp + 1u} {vdd})
rok    okd   vref_ok 10k

xsup   vraw vreg vref vref_ok por_h por_n 0 supply
cload  vreg  0    10p
iload  vreg  0    {iload}
xleak  vreg  0    leakage
cpor   por_n 0    5f

* ------------------------------------------------------------------------------
* Soft source: 1 V/us behind 30 kohm and the die's 20 pF
* ------------------------------------------------------------------------------

* The source heads for about 1.45 V at 3 uA. Its resistance is lower than the
* multiplier's so that the fast corner's logic leakage still lets it release.
vsrcs  srcs  0    pwl(0 0 1.55u 1.55)
rsrcs  srcs  vraws 30k
cw_vraws vraws 0  20p
vrefss refss 0    {vref}
rrefs  refss vrefs 10k
roks   vraws vref_oks 10k

xsups  vraws vregs vrefs vref_oks por_hs por_ns 0 supply
cloads vregs 0    10p
iloads vregs 0    {iload}
xleaks vregs 0    leakage
cpors  por_ns 0   5f

.tran {tmax} {tstop} 0 {tmax} uic

.control
set num_threads=1
save vreg por_n vregs por_ns vraws
run

* end state of the forced ramp
let tend = time[length(time)-1] - 10n
meas tran vreg_end find v(vreg) at=tend
meas tran porn_end find v(por_n) at=tend

* highest por_n while vreg is still under 1.00 V
let early = v(por_n)*(v(vreg) lt 1.0)
meas tran porn_max max early

* highest rail after release from the soft source
meas tran trel when v(por_ns)=0.5 rise=1
meas tran vpeak max v(vregs) from=trel to=tend
meas tran vraws_end find v(vraws) at=tend

echo "vreg = $&vreg_end"
echo "por_n = $&porn_end"
echo "porn_early = $&porn_max"
echo "vreg_peak = $&vpeak"
.endc
.end
