* ==============================================================================
* logic.spice : co-simulated test-mode controller on vreg
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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

* Width estimate: 30 dfrtp_1 flip-flops (6.1 um NMOS, 7.3 um PMOS each) and
* about 40 gates of the size of a2bb2 (2 um NMOS, 3 um PMOS each) come to
* 260 um of NMOS and 340 um of PMOS. The PMOS is pfet_01v8_hvt, as in the
* kit's cells.
xleakn  vreg vss  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=260 nf=1 ad=75.4 as=75.4 pd=520.58 ps=520.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xleakp  vss  vreg vreg vreg sky130_fd_pr__pfet_01v8_hvt L=0.15 W=340 nf=1 ad=98.6 as=98.6 pd=680.58 ps=680.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

.ends logic
