* ==============================================================================
* frontend_model.spice : Verilog-A model of the front end, fitted cards
* ==============================================================================

* The cards multiplier_fit, limiter_fit, regulator_fit, por_fit and storage_fit come from
* python3 -m daelix.fit at the corner of the run.

.subckt frontend_model rf vss vraw vreg vref por_n

* rf to raw rail
nmult  rf    vraw  vss         multiplier_fit
nlim   vraw  vss               limiter_fit
xstore vraw  vss               storage_fit

* regulator and reset
nreg   vraw  vreg  vref  vss   regulator_fit
npor   vreg  vref  por_n vss   por_fit

.ends frontend_model
