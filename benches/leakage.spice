* ==============================================================================
* leakage.spice : stand-in for the controller's leakage on vreg
* ==============================================================================

* Width estimate: 30 dfrtp_1 flip-flops (6.1 um NMOS, 7.3 um PMOS each) and
* about 40 gates of the size of a2bb2 (2 um NMOS, 3 um PMOS each) come to
* 260 um of NMOS and 340 um of PMOS. The PMOS is pfet_01v8_hvt, as in the
* kit's cells.
.subckt leakage vreg vss
xleakn  vreg vss  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=260 nf=1 ad=75.4 as=75.4 pd=520.58 ps=520.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xleakp  vss  vreg vreg vreg sky130_fd_pr__pfet_01v8_hvt L=0.15 W=340 nf=1 ad=98.6 as=98.6 pd=680.58 ps=680.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends leakage
