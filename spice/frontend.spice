* ==============================================================================
* frontend.spice : daelix-rectifier top level above the leaf cells
* ==============================================================================

.include supply.spice

.subckt frontend rf vss vraw vreg vref vref_ok por_n test_clk test_data probe sel0 sel1 load_en

* rf to raw rail
xmult  rf vraw vss multiplier
xlim   vraw vss limiter
xstore vraw vss storage

* bias, regulator and reset
xsup   vraw vreg vref vref_ok por_h por_n vss supply

* test interface
xtest  vraw vreg sel0 sel1 load_en por_h  probe test_clk test_data vss testif

.ends frontend
