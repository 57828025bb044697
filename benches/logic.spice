* ==============================================================================
* logic.spice : co-simulated test-mode controller on vreg
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include leakage.spice

.subckt logic vreg vss por_n test_clk test_data sel0 sel1 load_en

* ------------------------------------------------------------------------------
* Pins to the controller
* ------------------------------------------------------------------------------

* A single threshold keeps a slow edge from giving two clock events.
apins   [test_clk test_data por_n] [clk_d data_d por_n_d] pin_bridge
.model  pin_bridge adc_bridge (in_low=0.6 in_high=0.6)

* ------------------------------------------------------------------------------
* Controller in Icarus
* ------------------------------------------------------------------------------

acore   [clk_d data_d por_n_d] [sel1_d sel0_d load_d] controller
.model  controller d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/testmode.vvp"])

* ------------------------------------------------------------------------------
* Outputs through kit inverters on vreg
* ------------------------------------------------------------------------------

* An unknown output drives mid-rail, so that it half-switches the test paths
* and shows in the probe and load figures.
aouts   [sel1_d sel0_d load_d] [sel1_x sel0_x load_x] out_bridge
.model  out_bridge dac_bridge (out_low=0 out_high=1.2 out_undef=0.6)

xsel0a  sel0_x vss vss vreg vreg sel0_y  sky130_fd_sc_hd__inv_1
xsel0b  sel0_y vss vss vreg vreg sel0    sky130_fd_sc_hd__inv_1
xsel1a  sel1_x vss vss vreg vreg sel1_y  sky130_fd_sc_hd__inv_1
xsel1b  sel1_y vss vss vreg vreg sel1    sky130_fd_sc_hd__inv_1
xloada  load_x vss vss vreg vreg load_y  sky130_fd_sc_hd__inv_1
xloadb  load_y vss vss vreg vreg load_en sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Leakage of the controller
* ------------------------------------------------------------------------------

xleak   vreg vss leakage

.ends logic
