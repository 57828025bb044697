brownout: raw rail sagging from the clamp and recovering, bandgap sagging with it
* ==============================================================================
* brownout.spice : reset and bias through a raw-rail brown-out
* ==============================================================================

.include ../spice/supply.spice

.include leakage.spice

.param iload  = 3e-6
.param vclamp = 1.56
.param vlow   = 0.6
.param vback  = 1.25
.param tsag   = 4u
.param vbgmin = 1.0

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* The rail starts from 0 V and settles on the clamp, sags over tsag, is held
* for 10 us and recovers to vback over tsag again.
.param tramp = 2u
.param tsett = 40u
.param thold = 10u
.param tdown = {tsett + tsag}
.param tlow  = {tdown + thold}
.param tup   = {tlow + tsag}
.param tstop = {tup + 40u}
.param tmax  = {max(10n, tsag/400)}

* The bandgap loses its flag when vraw passes vbgmin on the way down, and its
* output then falls in proportion to vraw. It is still low when vraw is back,
* comes up 5 us later over 5 us, and flags valid 2 us after that, as in the
* start-up bench's late-reference case.
.param tbgdown = {tsett + tsag*(vclamp - vbgmin)/(vclamp - vlow)}
.param tref    = {tup + 5u}
.param tok     = {tref + 7u}

* ------------------------------------------------------------------------------
* Forced raw rail and bandgap
* ------------------------------------------------------------------------------

vsrc    src   0    pwl(0 0 {tramp} {vclamp} {tsett} {vclamp} {tdown} {vlow} {tlow} {vlow} {tup} {vback})
rsrc    src   vraw 1
cw_vraw vraw  0    20p

vrefs   refs  0    pwl(0 {vref} {tbgdown} {vref} {tdown} {vref*vlow/vbgmin} {tref} {vref*vlow/vbgmin} {tref + 5u} {vref})
rref    refs  vref 10k

* The flag sits at vraw while high.
vokd    okd   0    pwl(0 0 {tramp + 1u} 0 {tramp + 1.1u} {vclamp} {tsett} {vclamp} {tbgdown} {vbgmin} {tbgdown + 100n} 0 {tok} 0 {tok + 100n} {vback})
rok     okd   vref_ok 10k

* ------------------------------------------------------------------------------
* Supply block and tag load
* ------------------------------------------------------------------------------

xsup    vraw vreg vref vref_ok por_h por_n 0 supply
cload   vreg  0    10p
xleak   vreg  0    leakage
cpor    por_n 0    5f

* The 3 uA fades out over vreg's last 50 mV, because a plain current source
* would pull the collapsed rail below ground.
bload   vreg  0    i = {iload} * tanh(max(v(vreg), 0) / 0.05)

* timing read back by the control block
vtsett  ptsett 0   {tsett}
vtstop  ptstop 0   {tstop}
vtsag   ptsag  0   {tsag}

.tran {tmax} {tstop} 0 {tmax} uic

.control
set num_threads=1
save vreg vraw por_n ptsett ptstop ptsag
run
let tsett = v(ptsett)[0]
let tstop = v(ptstop)[0]

* A run that stops short prints no figure.
let tend = 0
let tend = vecmax(time)
let tlast = tstop - 1n
if tend < tlast
  echo "brownout: transient stopped at $&tend s"
  quit 1
end

* released on the clamp before the sag
let tpre = tsett - 1u
meas tran porn_pre find v(por_n) at=tpre
if porn_pre < 1.0
  echo "brownout: the reset was not released before the sag"
  quit 1
end

* Reset from vreg's fall through 0.90 V to its rise through 1.00 V. A vreg that
* never comes back keeps the window open to the end of the run.
let sagging = (time gt tsett) * (v(vreg) lt 0.9)
let tfall = -vecmax(-(time*sagging + 1*(1 - sagging)))
let back = (time gt tfall) * (v(vreg) ge 1.0)
let trise = -vecmax(-(time*back + 1*(1 - back)))
if tfall > tend
  echo "brownout: vreg never fell through 0.90 V"
  quit 1
end
let inside = (time ge tfall) * (time le trise)

* vreg where the reset first reads asserted (por_n below half of vreg)
let asserted = (time gt tsett) * (v(por_n) lt 0.5*v(vreg))
let treset = -vecmax(-(time*asserted + 1*(1 - asserted)))
let vreg_at_reset = 0
if treset < tend
  meas tran vreg_reset find v(vreg) at=$&treset
  let vreg_at_reset = vreg_reset
end
let porn_sag_max = vecmax(v(por_n)*inside)

* end state after the recovery
let tfinal = tend - 10n
meas tran porn_final find v(por_n) at=tfinal
meas tran vreg_final find v(vreg) at=tfinal

let tfall_us = 1e6*(tfall - tsett)
let trise_us = 1e6*(trise - tsett)
echo "tfall_us = $&tfall_us"
echo "trise_us = $&trise_us"
echo "vreg_at_reset = $&vreg_at_reset"
echo "porn_sag_max = $&porn_sag_max"
echo "porn_end = $&porn_final"
echo "vreg_end = $&vreg_final"
.endc
.end
