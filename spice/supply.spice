* ==============================================================================
* supply.spice : bias, regulator and power-on reset joined
* ==============================================================================

.subckt supply vraw vreg vref vref_ok por_h por_n vss

* bias currents
xbias  vraw ib_ota ib_por vss                               bias

* regulator
xreg   vraw vreg vref ib_ota vfb vtap vss                   regulator

* power-on reset
xpor   vraw vreg vtap vref vref_ok ib_por por_h por_n vss   por

* joining nets
cw_ib_ota  ib_ota  vss  5f     $ wire estimate
cw_ib_por  ib_por  vss  5f     $ wire estimate
cw_vtap    vtap    vss  10f    $ wire estimate
cw_vfb     vfb     vss  5f     $ wire estimate
cw_vref    vref    vss  20f    $ wire estimate
cw_por_h   por_h   vss  20f    $ wire estimate
cw_por_n   por_n   vss  20f    $ wire estimate
cw_vreg    vreg    vss  300f   $ wire estimate

.ends supply
