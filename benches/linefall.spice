linefall: raw rail driven down through a reader's low and returned by the multiplier's current
* ==============================================================================
* linefall.spice : regulator and reset through a reader's low
* ==============================================================================

.include ../spice/supply.spice

.include leakage.spice

.param iload  = 3e-6
.param iret   = 45e-6
.param cstore = 120p
.param vlow   = 1.20
.param tfall  = 40u
.param pw     = 2u
.param tstop  = 60u

* The multiplier's current at -6 dBm into the rail, as in limstep's surplus
* plus the load and the supply's own draw.
.param isettle = 45e-6

* The clamp is the limiter's at the corner with isettle fed in. A first run
* reads it. The second run holds vraw there through the switch's 1 ohm, drives
* it down to vlow over the low, then opens that path and leaves iret to charge
* the storage back up against the limiter.
.param vclamp = 1.6
.param hold0  = 1

* ------------------------------------------------------------------------------
* Multiplier stand-in, storage and limiter
* ------------------------------------------------------------------------------

vsrc    src   0    pwl(0 0 10u {vclamp} {tfall} {vclamp} {tfall + pw} {vlow})
shold   src   vraw hold 0 swhold
vhold   hold  0    pwl(0 {hold0} {tfall + pw} {hold0} {tfall + pw + 1n} 0)
.model  swhold sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
iret    0     vraw pwl(0 0 {tfall + pw} 0 {tfall + pw + 1n} {iret})
iset    0     vraw {isettle * (1 - hold0)}

cstore  vraw  0    {cstore}
xlim    vraw  0    limiter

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

.tran 5n {tstop} 0 5n uic

.control
set num_threads=1
save vreg vraw por_n

* Clamp run: the current alone charges the storage onto the limiter.
alterparam hold0 = 0
reset
run
let tend = 0
let tend = vecmax(time)
if tend < 59.9u
  echo "linefall: clamp run stopped at $&tend s"
  quit 1
end
let settled = (time ge 30u) * (time le 40u)
let vclamp_run = vecmax(v(vraw) * settled)
let vclamp_drift = vclamp_run - vecmin(v(vraw) + 10 * (1 - settled))
echo "vclamp = $&vclamp_run"
echo "vclamp_drift = $&vclamp_drift"
if vclamp_drift > 5m
  echo "linefall: clamp not settled"
  quit 1
end

* Low run
alterparam hold0 = 1
alterparam vclamp = $&vclamp_run
reset
run
let tend = 0
let tend = vecmax(time)
if tend < 59.9u
  echo "linefall: transient stopped at $&tend s"
  quit 1
end

* Samples before the low show that the reset was released and vreg settled.
let before = (time ge 35u) * (time le 40u)
let porn_start = vecmin(v(por_n) + 10 * (1 - before))
let vreg_start = vecmin(v(vreg) + 10 * (1 - before))
let judged = time ge 40u
let vreg_min = vecmin(v(vreg) + 10 * (1 - judged))
let vreg_max = vecmax(v(vreg) * judged)
let vraw_min = vecmin(v(vraw) + 10 * (1 - judged))
let vraw_max = vecmax(v(vraw) * judged)

* Released, por_n sits at vreg, so a falling vreg lowers it without a reset.
* Its ratio to vreg shows an assertion whatever vreg does.
let porn_ratio = v(por_n) / (v(vreg) + 1m)
let porn_ratio_min = vecmin(porn_ratio + 10 * (1 - judged))
let porn_ratio_start = vecmin(porn_ratio + 10 * (1 - before))
if porn_ratio_start < porn_ratio_min
  let porn_ratio_min = porn_ratio_start
end

echo "por_n_start = $&porn_start"
echo "vreg_start = $&vreg_start"
echo "vraw_min = $&vraw_min"
echo "vraw_max = $&vraw_max"
echo "vreg_min = $&vreg_min"
echo "vreg_max = $&vreg_max"
echo "porn_ratio_min = $&porn_ratio_min"
.endc
.end
