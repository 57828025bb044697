* ==============================================================================
* mult_out.spice : multiplier alone, -10 dBm into 4.2 uA at 1.2 V
* ==============================================================================

.include antenna.spice

.param pav_dbm = -10
.param iload   = 4.2e-6
.param vbudget = 1.2
.param vstart  = 3.3

.option reltol=1e-3

* ------------------------------------------------------------------------------
* Antenna, multiplier and load
* ------------------------------------------------------------------------------

xant    rf  0  antenna
xdut    rf  vraw  0  multiplier

* die storage
cstore  vraw  0  20p

* The load is the budget's 4.2 uA at 1.2 V as a resistor, so vraw at or above
* 1.2 V means the budget is delivered. A current sink instead would let the
* unclamped rail run to 5 to 7 V and settle over tens of microseconds.
rload   vraw  0  {vbudget/iload}

* The store starts between the corners' settled rails (2.12 V at ff_hot,
* 3.35 V at tt, 4.00 V at ss_cold), and 16 us bring each within the
* extrapolation's reach.
.ic v(vraw) = {vstart}

.control
set num_threads=1
save v(vraw)
tran 27.3p 16u 0 27.3p
linearize v(vraw)
wrdata mult_out_tail.txt v(vraw)
.endc
