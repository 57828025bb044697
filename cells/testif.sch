v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -600 -1000 0 0 0.3 0.3 {}
T {testif.sch : probe mux, test load and pin pull-downs} -600 -970 0 0 0.3 0.3 {}
T {==============================================================================} -600 -940 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -860 0 0 {name=p1 lab=vraw}
C {devices/iopin.sym} -500 -820 0 0 {name=p2 lab=vreg}
C {devices/ipin.sym} -500 -780 0 0 {name=p3 lab=sel0}
C {devices/ipin.sym} -500 -740 0 0 {name=p4 lab=sel1}
C {devices/ipin.sym} -500 -700 0 0 {name=p5 lab=load_en}
C {devices/ipin.sym} -500 -660 0 0 {name=p6 lab=por_h}
C {devices/iopin.sym} -500 -580 0 0 {name=p8 lab=probe}
C {devices/ipin.sym} -500 -540 0 0 {name=p9 lab=test_clk}
C {devices/ipin.sym} -500 -500 0 0 {name=p10 lab=test_data}
C {devices/iopin.sym} -500 -460 0 0 {name=p11 lab=vss}
T {Reset at vraw} 0 -980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MPpor L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -870 2 0 {name=lMPpor_d lab=por_hb}
C {devices/lab_pin.sym} -20 -900 0 0 {name=lMPpor_g lab=por_h}
C {devices/lab_pin.sym} 20 -930 2 0 {name=lMPpor_s lab=vraw}
C {devices/lab_pin.sym} 20 -900 2 0 {name=lMPpor_b lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 340 -900 0 0 {name=MNpor L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -930 2 0 {name=lMNpor_d lab=por_hb}
C {devices/lab_pin.sym} 320 -900 0 0 {name=lMNpor_g lab=por_h}
C {devices/lab_pin.sym} 360 -870 2 0 {name=lMNpor_s lab=vss}
C {devices/lab_pin.sym} 360 -900 2 0 {name=lMNpor_b lab=vss}
T {Level shifter sel0} 1400 -980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=MPsel0n L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -870 2 0 {name=lMPsel0n_d lab=sel0_n}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=lMPsel0n_g lab=sel0}
C {devices/lab_pin.sym} 1420 -930 2 0 {name=lMPsel0n_s lab=vreg}
C {devices/lab_pin.sym} 1420 -900 2 0 {name=lMPsel0n_b lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -900 0 0 {name=MNsel0n L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -930 2 0 {name=lMNsel0n_d lab=sel0_n}
C {devices/lab_pin.sym} 1720 -900 0 0 {name=lMNsel0n_g lab=sel0}
C {devices/lab_pin.sym} 1760 -870 2 0 {name=lMNsel0n_s lab=vss}
C {devices/lab_pin.sym} 1760 -900 2 0 {name=lMNsel0n_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -900 0 0 {name=MNsel0a L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -930 2 0 {name=lMNsel0a_d lab=sel0_a}
C {devices/lab_pin.sym} 2060 -900 0 0 {name=lMNsel0a_g lab=sel0}
C {devices/lab_pin.sym} 2100 -870 2 0 {name=lMNsel0a_s lab=sel0_t}
C {devices/lab_pin.sym} 2100 -900 2 0 {name=lMNsel0a_b lab=vss}
T {W/L 1/0.15: two in series overpower the 0.42/0.5 latch PMOS at vreg 1.14 V} 2140 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -900 0 0 {name=MNsel0t L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 -930 2 0 {name=lMNsel0t_d lab=sel0_t}
C {devices/lab_pin.sym} 2400 -900 0 0 {name=lMNsel0t_g lab=por_hb}
C {devices/lab_pin.sym} 2440 -870 2 0 {name=lMNsel0t_s lab=vss}
C {devices/lab_pin.sym} 2440 -900 2 0 {name=lMNsel0t_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -740 0 0 {name=MNsel0b L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -770 2 0 {name=lMNsel0b_d lab=sel0_b}
C {devices/lab_pin.sym} 1380 -740 0 0 {name=lMNsel0b_g lab=sel0_n}
C {devices/lab_pin.sym} 1420 -710 2 0 {name=lMNsel0b_s lab=vss}
C {devices/lab_pin.sym} 1420 -740 2 0 {name=lMNsel0b_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -740 0 0 {name=MNsel0r L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -770 2 0 {name=lMNsel0r_d lab=sel0_b}
C {devices/lab_pin.sym} 1720 -740 0 0 {name=lMNsel0r_g lab=por_h}
C {devices/lab_pin.sym} 1760 -710 2 0 {name=lMNsel0r_s lab=vss}
C {devices/lab_pin.sym} 1760 -740 2 0 {name=lMNsel0r_b lab=vss}
T {por_h forces the output low and cuts the set side} 1800 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -740 0 0 {name=MPsel0a L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -710 2 0 {name=lMPsel0a_d lab=sel0_a}
C {devices/lab_pin.sym} 2060 -740 0 0 {name=lMPsel0a_g lab=sel0_b}
C {devices/lab_pin.sym} 2100 -770 2 0 {name=lMPsel0a_s lab=vraw}
C {devices/lab_pin.sym} 2100 -740 2 0 {name=lMPsel0a_b lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -740 0 0 {name=MPsel0b L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 -710 2 0 {name=lMPsel0b_d lab=sel0_b}
C {devices/lab_pin.sym} 2400 -740 0 0 {name=lMPsel0b_g lab=sel0_a}
C {devices/lab_pin.sym} 2440 -770 2 0 {name=lMPsel0b_s lab=vraw}
C {devices/lab_pin.sym} 2440 -740 2 0 {name=lMPsel0b_b lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -580 0 0 {name=MPsel0h L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -550 2 0 {name=lMPsel0h_d lab=sel0_h}
C {devices/lab_pin.sym} 1380 -580 0 0 {name=lMPsel0h_g lab=sel0_a}
C {devices/lab_pin.sym} 1420 -610 2 0 {name=lMPsel0h_s lab=vraw}
C {devices/lab_pin.sym} 1420 -580 2 0 {name=lMPsel0h_b lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -580 0 0 {name=MNsel0h L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -610 2 0 {name=lMNsel0h_d lab=sel0_h}
C {devices/lab_pin.sym} 1720 -580 0 0 {name=lMNsel0h_g lab=sel0_a}
C {devices/lab_pin.sym} 1760 -550 2 0 {name=lMNsel0h_s lab=vss}
C {devices/lab_pin.sym} 1760 -580 2 0 {name=lMNsel0h_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -580 0 0 {name=MPsel0hb L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -550 2 0 {name=lMPsel0hb_d lab=sel0_hb}
C {devices/lab_pin.sym} 2060 -580 0 0 {name=lMPsel0hb_g lab=sel0_b}
C {devices/lab_pin.sym} 2100 -610 2 0 {name=lMPsel0hb_s lab=vraw}
C {devices/lab_pin.sym} 2100 -580 2 0 {name=lMPsel0hb_b lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -580 0 0 {name=MNsel0hb L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 -610 2 0 {name=lMNsel0hb_d lab=sel0_hb}
C {devices/lab_pin.sym} 2400 -580 0 0 {name=lMNsel0hb_g lab=sel0_b}
C {devices/lab_pin.sym} 2440 -550 2 0 {name=lMNsel0hb_s lab=vss}
C {devices/lab_pin.sym} 2440 -580 2 0 {name=lMNsel0hb_b lab=vss}
T {Level shifter sel1} 2800 -980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -900 0 0 {name=MPsel1n L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -870 2 0 {name=lMPsel1n_d lab=sel1_n}
C {devices/lab_pin.sym} 2780 -900 0 0 {name=lMPsel1n_g lab=sel1}
C {devices/lab_pin.sym} 2820 -930 2 0 {name=lMPsel1n_s lab=vreg}
C {devices/lab_pin.sym} 2820 -900 2 0 {name=lMPsel1n_b lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 3140 -900 0 0 {name=MNsel1n L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 -930 2 0 {name=lMNsel1n_d lab=sel1_n}
C {devices/lab_pin.sym} 3120 -900 0 0 {name=lMNsel1n_g lab=sel1}
C {devices/lab_pin.sym} 3160 -870 2 0 {name=lMNsel1n_s lab=vss}
C {devices/lab_pin.sym} 3160 -900 2 0 {name=lMNsel1n_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3480 -900 0 0 {name=MNsel1a L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -930 2 0 {name=lMNsel1a_d lab=sel1_a}
C {devices/lab_pin.sym} 3460 -900 0 0 {name=lMNsel1a_g lab=sel1}
C {devices/lab_pin.sym} 3500 -870 2 0 {name=lMNsel1a_s lab=sel1_t}
C {devices/lab_pin.sym} 3500 -900 2 0 {name=lMNsel1a_b lab=vss}
T {W/L 1/0.15: two in series overpower the 0.42/0.5 latch PMOS at vreg 1.14 V} 3540 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3820 -900 0 0 {name=MNsel1t L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3840 -930 2 0 {name=lMNsel1t_d lab=sel1_t}
C {devices/lab_pin.sym} 3800 -900 0 0 {name=lMNsel1t_g lab=por_hb}
C {devices/lab_pin.sym} 3840 -870 2 0 {name=lMNsel1t_s lab=vss}
C {devices/lab_pin.sym} 3840 -900 2 0 {name=lMNsel1t_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -740 0 0 {name=MNsel1b L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -770 2 0 {name=lMNsel1b_d lab=sel1_b}
C {devices/lab_pin.sym} 2780 -740 0 0 {name=lMNsel1b_g lab=sel1_n}
C {devices/lab_pin.sym} 2820 -710 2 0 {name=lMNsel1b_s lab=vss}
C {devices/lab_pin.sym} 2820 -740 2 0 {name=lMNsel1b_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3140 -740 0 0 {name=MNsel1r L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 -770 2 0 {name=lMNsel1r_d lab=sel1_b}
C {devices/lab_pin.sym} 3120 -740 0 0 {name=lMNsel1r_g lab=por_h}
C {devices/lab_pin.sym} 3160 -710 2 0 {name=lMNsel1r_s lab=vss}
C {devices/lab_pin.sym} 3160 -740 2 0 {name=lMNsel1r_b lab=vss}
T {por_h forces the output low and cuts the set side} 3200 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -740 0 0 {name=MPsel1a L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -710 2 0 {name=lMPsel1a_d lab=sel1_a}
C {devices/lab_pin.sym} 3460 -740 0 0 {name=lMPsel1a_g lab=sel1_b}
C {devices/lab_pin.sym} 3500 -770 2 0 {name=lMPsel1a_s lab=vraw}
C {devices/lab_pin.sym} 3500 -740 2 0 {name=lMPsel1a_b lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 3820 -740 0 0 {name=MPsel1b L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3840 -710 2 0 {name=lMPsel1b_d lab=sel1_b}
C {devices/lab_pin.sym} 3800 -740 0 0 {name=lMPsel1b_g lab=sel1_a}
C {devices/lab_pin.sym} 3840 -770 2 0 {name=lMPsel1b_s lab=vraw}
C {devices/lab_pin.sym} 3840 -740 2 0 {name=lMPsel1b_b lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -580 0 0 {name=MPsel1h L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -550 2 0 {name=lMPsel1h_d lab=sel1_h}
C {devices/lab_pin.sym} 2780 -580 0 0 {name=lMPsel1h_g lab=sel1_a}
C {devices/lab_pin.sym} 2820 -610 2 0 {name=lMPsel1h_s lab=vraw}
C {devices/lab_pin.sym} 2820 -580 2 0 {name=lMPsel1h_b lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 3140 -580 0 0 {name=MNsel1h L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 -610 2 0 {name=lMNsel1h_d lab=sel1_h}
C {devices/lab_pin.sym} 3120 -580 0 0 {name=lMNsel1h_g lab=sel1_a}
C {devices/lab_pin.sym} 3160 -550 2 0 {name=lMNsel1h_s lab=vss}
C {devices/lab_pin.sym} 3160 -580 2 0 {name=lMNsel1h_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -580 0 0 {name=MPsel1hb L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -550 2 0 {name=lMPsel1hb_d lab=sel1_hb}
C {devices/lab_pin.sym} 3460 -580 0 0 {name=lMPsel1hb_g lab=sel1_b}
C {devices/lab_pin.sym} 3500 -610 2 0 {name=lMPsel1hb_s lab=vraw}
C {devices/lab_pin.sym} 3500 -580 2 0 {name=lMPsel1hb_b lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 3820 -580 0 0 {name=MNsel1hb L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3840 -610 2 0 {name=lMNsel1hb_d lab=sel1_hb}
C {devices/lab_pin.sym} 3800 -580 0 0 {name=lMNsel1hb_g lab=sel1_b}
C {devices/lab_pin.sym} 3840 -550 2 0 {name=lMNsel1hb_s lab=vss}
C {devices/lab_pin.sym} 3840 -580 2 0 {name=lMNsel1hb_b lab=vss}
T {Level shifter load_en} 4200 -980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -900 0 0 {name=MPload_enn L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -870 2 0 {name=lMPload_enn_d lab=load_en_n}
C {devices/lab_pin.sym} 4180 -900 0 0 {name=lMPload_enn_g lab=load_en}
C {devices/lab_pin.sym} 4220 -930 2 0 {name=lMPload_enn_s lab=vreg}
C {devices/lab_pin.sym} 4220 -900 2 0 {name=lMPload_enn_b lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 4540 -900 0 0 {name=MNload_enn L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4560 -930 2 0 {name=lMNload_enn_d lab=load_en_n}
C {devices/lab_pin.sym} 4520 -900 0 0 {name=lMNload_enn_g lab=load_en}
C {devices/lab_pin.sym} 4560 -870 2 0 {name=lMNload_enn_s lab=vss}
C {devices/lab_pin.sym} 4560 -900 2 0 {name=lMNload_enn_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4880 -900 0 0 {name=MNload_ena L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -930 2 0 {name=lMNload_ena_d lab=load_en_a}
C {devices/lab_pin.sym} 4860 -900 0 0 {name=lMNload_ena_g lab=load_en}
C {devices/lab_pin.sym} 4900 -870 2 0 {name=lMNload_ena_s lab=load_en_t}
C {devices/lab_pin.sym} 4900 -900 2 0 {name=lMNload_ena_b lab=vss}
T {W/L 1/0.15: two in series overpower the 0.42/0.5 latch PMOS at vreg 1.14 V} 4940 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5220 -900 0 0 {name=MNload_ent L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5240 -930 2 0 {name=lMNload_ent_d lab=load_en_t}
C {devices/lab_pin.sym} 5200 -900 0 0 {name=lMNload_ent_g lab=por_hb}
C {devices/lab_pin.sym} 5240 -870 2 0 {name=lMNload_ent_s lab=vss}
C {devices/lab_pin.sym} 5240 -900 2 0 {name=lMNload_ent_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -740 0 0 {name=MNload_enb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -770 2 0 {name=lMNload_enb_d lab=load_en_b}
C {devices/lab_pin.sym} 4180 -740 0 0 {name=lMNload_enb_g lab=load_en_n}
C {devices/lab_pin.sym} 4220 -710 2 0 {name=lMNload_enb_s lab=vss}
C {devices/lab_pin.sym} 4220 -740 2 0 {name=lMNload_enb_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4540 -740 0 0 {name=MNload_enr L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4560 -770 2 0 {name=lMNload_enr_d lab=load_en_b}
C {devices/lab_pin.sym} 4520 -740 0 0 {name=lMNload_enr_g lab=por_h}
C {devices/lab_pin.sym} 4560 -710 2 0 {name=lMNload_enr_s lab=vss}
C {devices/lab_pin.sym} 4560 -740 2 0 {name=lMNload_enr_b lab=vss}
T {por_h forces the output low and cuts the set side} 4600 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4880 -740 0 0 {name=MPload_ena L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -710 2 0 {name=lMPload_ena_d lab=load_en_a}
C {devices/lab_pin.sym} 4860 -740 0 0 {name=lMPload_ena_g lab=load_en_b}
C {devices/lab_pin.sym} 4900 -770 2 0 {name=lMPload_ena_s lab=vraw}
C {devices/lab_pin.sym} 4900 -740 2 0 {name=lMPload_ena_b lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 5220 -740 0 0 {name=MPload_enb L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5240 -710 2 0 {name=lMPload_enb_d lab=load_en_b}
C {devices/lab_pin.sym} 5200 -740 0 0 {name=lMPload_enb_g lab=load_en_a}
C {devices/lab_pin.sym} 5240 -770 2 0 {name=lMPload_enb_s lab=vraw}
C {devices/lab_pin.sym} 5240 -740 2 0 {name=lMPload_enb_b lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -580 0 0 {name=MPload_enh L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -550 2 0 {name=lMPload_enh_d lab=load_en_h}
C {devices/lab_pin.sym} 4180 -580 0 0 {name=lMPload_enh_g lab=load_en_a}
C {devices/lab_pin.sym} 4220 -610 2 0 {name=lMPload_enh_s lab=vraw}
C {devices/lab_pin.sym} 4220 -580 2 0 {name=lMPload_enh_b lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 4540 -580 0 0 {name=MNload_enh L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4560 -610 2 0 {name=lMNload_enh_d lab=load_en_h}
C {devices/lab_pin.sym} 4520 -580 0 0 {name=lMNload_enh_g lab=load_en_a}
C {devices/lab_pin.sym} 4560 -550 2 0 {name=lMNload_enh_s lab=vss}
C {devices/lab_pin.sym} 4560 -580 2 0 {name=lMNload_enh_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4880 -580 0 0 {name=MPload_enhb L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -550 2 0 {name=lMPload_enhb_d lab=load_en_hb}
C {devices/lab_pin.sym} 4860 -580 0 0 {name=lMPload_enhb_g lab=load_en_b}
C {devices/lab_pin.sym} 4900 -610 2 0 {name=lMPload_enhb_s lab=vraw}
C {devices/lab_pin.sym} 4900 -580 2 0 {name=lMPload_enhb_b lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 5220 -580 0 0 {name=MNload_enhb L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5240 -610 2 0 {name=lMNload_enhb_d lab=load_en_hb}
C {devices/lab_pin.sym} 5200 -580 0 0 {name=lMNload_enhb_g lab=load_en_b}
C {devices/lab_pin.sym} 5240 -550 2 0 {name=lMNload_enhb_s lab=vss}
C {devices/lab_pin.sym} 5240 -580 2 0 {name=lMNload_enhb_b lab=vss}
T {Channel decode at vraw} 0 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPrawnor1 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 2 0 {name=lMPrawnor1_d lab=raw_m}
C {devices/lab_pin.sym} -20 700 0 0 {name=lMPrawnor1_g lab=sel0_hb}
C {devices/lab_pin.sym} 20 670 2 0 {name=lMPrawnor1_s lab=vraw}
C {devices/lab_pin.sym} 20 700 2 0 {name=lMPrawnor1_b lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 340 700 0 0 {name=MPrawnor2 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 730 2 0 {name=lMPrawnor2_d lab=en_raw}
C {devices/lab_pin.sym} 320 700 0 0 {name=lMPrawnor2_g lab=sel1_h}
C {devices/lab_pin.sym} 360 670 2 0 {name=lMPrawnor2_s lab=raw_m}
C {devices/lab_pin.sym} 360 700 2 0 {name=lMPrawnor2_b lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 680 700 0 0 {name=MNrawnor1 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 670 2 0 {name=lMNrawnor1_d lab=en_raw}
C {devices/lab_pin.sym} 660 700 0 0 {name=lMNrawnor1_g lab=sel0_hb}
C {devices/lab_pin.sym} 700 730 2 0 {name=lMNrawnor1_s lab=vss}
C {devices/lab_pin.sym} 700 700 2 0 {name=lMNrawnor1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 700 0 0 {name=MNrawnor2 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 670 2 0 {name=lMNrawnor2_d lab=en_raw}
C {devices/lab_pin.sym} 1000 700 0 0 {name=lMNrawnor2_g lab=sel1_h}
C {devices/lab_pin.sym} 1040 730 2 0 {name=lMNrawnor2_s lab=vss}
C {devices/lab_pin.sym} 1040 700 2 0 {name=lMNrawnor2_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=MPrawb L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 890 2 0 {name=lMPrawb_d lab=en_raw_b}
C {devices/lab_pin.sym} -20 860 0 0 {name=lMPrawb_g lab=en_raw}
C {devices/lab_pin.sym} 20 830 2 0 {name=lMPrawb_s lab=vraw}
C {devices/lab_pin.sym} 20 860 2 0 {name=lMPrawb_b lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 340 860 0 0 {name=MNrawb L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 830 2 0 {name=lMNrawb_d lab=en_raw_b}
C {devices/lab_pin.sym} 320 860 0 0 {name=lMNrawb_g lab=en_raw}
C {devices/lab_pin.sym} 360 890 2 0 {name=lMNrawb_s lab=vss}
C {devices/lab_pin.sym} 360 860 2 0 {name=lMNrawb_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 860 0 0 {name=MPregnor1 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 890 2 0 {name=lMPregnor1_d lab=reg_m}
C {devices/lab_pin.sym} 660 860 0 0 {name=lMPregnor1_g lab=sel0_h}
C {devices/lab_pin.sym} 700 830 2 0 {name=lMPregnor1_s lab=vraw}
C {devices/lab_pin.sym} 700 860 2 0 {name=lMPregnor1_b lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 1020 860 0 0 {name=MPregnor2 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 890 2 0 {name=lMPregnor2_d lab=en_reg}
C {devices/lab_pin.sym} 1000 860 0 0 {name=lMPregnor2_g lab=sel1_hb}
C {devices/lab_pin.sym} 1040 830 2 0 {name=lMPregnor2_s lab=reg_m}
C {devices/lab_pin.sym} 1040 860 2 0 {name=lMPregnor2_b lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=MNregnor1 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 2 0 {name=lMNregnor1_d lab=en_reg}
C {devices/lab_pin.sym} -20 1020 0 0 {name=lMNregnor1_g lab=sel0_h}
C {devices/lab_pin.sym} 20 1050 2 0 {name=lMNregnor1_s lab=vss}
C {devices/lab_pin.sym} 20 1020 2 0 {name=lMNregnor1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1020 0 0 {name=MNregnor2 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 990 2 0 {name=lMNregnor2_d lab=en_reg}
C {devices/lab_pin.sym} 320 1020 0 0 {name=lMNregnor2_g lab=sel1_hb}
C {devices/lab_pin.sym} 360 1050 2 0 {name=lMNregnor2_s lab=vss}
C {devices/lab_pin.sym} 360 1020 2 0 {name=lMNregnor2_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1180 0 0 {name=MPgndnor1 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1210 2 0 {name=lMPgndnor1_d lab=gnd_m}
C {devices/lab_pin.sym} -20 1180 0 0 {name=lMPgndnor1_g lab=sel0_hb}
C {devices/lab_pin.sym} 20 1150 2 0 {name=lMPgndnor1_s lab=vraw}
C {devices/lab_pin.sym} 20 1180 2 0 {name=lMPgndnor1_b lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 340 1180 0 0 {name=MPgndnor2 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1210 2 0 {name=lMPgndnor2_d lab=en_gnd}
C {devices/lab_pin.sym} 320 1180 0 0 {name=lMPgndnor2_g lab=sel1_hb}
C {devices/lab_pin.sym} 360 1150 2 0 {name=lMPgndnor2_s lab=gnd_m}
C {devices/lab_pin.sym} 360 1180 2 0 {name=lMPgndnor2_b lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 680 1180 0 0 {name=MNgndnor1 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1150 2 0 {name=lMNgndnor1_d lab=en_gnd}
C {devices/lab_pin.sym} 660 1180 0 0 {name=lMNgndnor1_g lab=sel0_hb}
C {devices/lab_pin.sym} 700 1210 2 0 {name=lMNgndnor1_s lab=vss}
C {devices/lab_pin.sym} 700 1180 2 0 {name=lMNgndnor1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1180 0 0 {name=MNgndnor2 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1150 2 0 {name=lMNgndnor2_d lab=en_gnd}
C {devices/lab_pin.sym} 1000 1180 0 0 {name=lMNgndnor2_g lab=sel1_hb}
C {devices/lab_pin.sym} 1040 1210 2 0 {name=lMNgndnor2_s lab=vss}
C {devices/lab_pin.sym} 1040 1180 2 0 {name=lMNgndnor2_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1340 0 0 {name=MPgndb L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 2 0 {name=lMPgndb_d lab=en_gnd_b}
C {devices/lab_pin.sym} -20 1340 0 0 {name=lMPgndb_g lab=en_gnd}
C {devices/lab_pin.sym} 20 1310 2 0 {name=lMPgndb_s lab=vraw}
C {devices/lab_pin.sym} 20 1340 2 0 {name=lMPgndb_b lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 340 1340 0 0 {name=MNgndb L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1310 2 0 {name=lMNgndb_d lab=en_gnd_b}
C {devices/lab_pin.sym} 320 1340 0 0 {name=lMNgndb_g lab=en_gnd}
C {devices/lab_pin.sym} 360 1370 2 0 {name=lMNgndb_s lab=vss}
C {devices/lab_pin.sym} 360 1340 2 0 {name=lMNgndb_b lab=vss}
T {Probe mux} 1400 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MPraw L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 730 2 0 {name=lMPraw_d lab=probe}
C {devices/lab_pin.sym} 1380 700 0 0 {name=lMPraw_g lab=en_raw_b}
C {devices/lab_pin.sym} 1420 670 2 0 {name=lMPraw_s lab=vraw}
C {devices/lab_pin.sym} 1420 700 2 0 {name=lMPraw_b lab=vraw}
T {W/L 20/0.5: 1.6 kohm at vraw 1.3 V ss_cold, L 0.5 against DIBL leakage at ff_hot} 1460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 700 0 0 {name=MNraw L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 670 2 0 {name=lMNraw_d lab=probe}
C {devices/lab_pin.sym} 1720 700 0 0 {name=lMNraw_g lab=en_raw}
C {devices/lab_pin.sym} 1760 730 2 0 {name=lMNraw_s lab=vraw}
C {devices/lab_pin.sym} 1760 700 2 0 {name=lMNraw_b lab=vss}
T {off near vraw, kept for a closed gate} 1800 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 860 0 0 {name=MPgnd L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 890 2 0 {name=lMPgnd_d lab=probe}
C {devices/lab_pin.sym} 1380 860 0 0 {name=lMPgnd_g lab=en_gnd_b}
C {devices/lab_pin.sym} 1420 830 2 0 {name=lMPgnd_s lab=vss}
C {devices/lab_pin.sym} 1420 860 2 0 {name=lMPgnd_b lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 1740 860 0 0 {name=MNgnd L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 830 2 0 {name=lMNgnd_d lab=probe}
C {devices/lab_pin.sym} 1720 860 0 0 {name=lMNgnd_g lab=en_gnd}
C {devices/lab_pin.sym} 1760 890 2 0 {name=lMNgnd_s lab=vss}
C {devices/lab_pin.sym} 1760 860 2 0 {name=lMNgnd_b lab=vss}
T {W/L 2/0.5: reads the probe offset} 1800 850 0 0 0.2 0.2 {}
C {devices/capa.sym} 2080 860 0 0 {name=cw_probe m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2080 830 2 0 {name=lcw_probe_p lab=probe}
C {devices/lab_pin.sym} 2080 890 2 0 {name=lcw_probe_m lab=vss}
T {wire estimate} 2110 850 0 0 0.2 0.2 {}
T {Test load} 2800 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3820 700 0 0 {name=MPout L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3840 730 2 0 {name=lMPout_d lab=sink}
C {devices/lab_pin.sym} 3800 700 0 0 {name=lMPout_g lab=load_en_hb}
C {devices/lab_pin.sym} 3840 670 2 0 {name=lMPout_s lab=vreg}
C {devices/lab_pin.sym} 3840 700 2 0 {name=lMPout_b lab=vreg}
T {W/L 2/0.15 on a vreg well: 15 uA at ss_cold, where a long or vraw-biased PMOS passes 1 uA} 3880 690 0 0 0.2 0.2 {}
T {wire estimate} 2830 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 700 0 0 {name=MNtest_clk1 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 670 2 0 {name=lMNtest_clk1_d lab=test_clk}
C {devices/lab_pin.sym} 4180 700 0 0 {name=lMNtest_clk1_g lab=vreg}
C {devices/lab_pin.sym} 4220 730 2 0 {name=lMNtest_clk1_s lab=test_clk_1}
C {devices/lab_pin.sym} 4220 700 2 0 {name=lMNtest_clk1_b lab=vss}
T {four W/L 0.42/16 in series: 270 nA at 1.2 V, so a floating pad reads 0} 4260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4540 700 0 0 {name=MNtest_clk2 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4560 670 2 0 {name=lMNtest_clk2_d lab=test_clk_1}
C {devices/lab_pin.sym} 4520 700 0 0 {name=lMNtest_clk2_g lab=vreg}
C {devices/lab_pin.sym} 4560 730 2 0 {name=lMNtest_clk2_s lab=test_clk_2}
C {devices/lab_pin.sym} 4560 700 2 0 {name=lMNtest_clk2_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4880 700 0 0 {name=MNtest_clk3 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 670 2 0 {name=lMNtest_clk3_d lab=test_clk_2}
C {devices/lab_pin.sym} 4860 700 0 0 {name=lMNtest_clk3_g lab=vreg}
C {devices/lab_pin.sym} 4900 730 2 0 {name=lMNtest_clk3_s lab=test_clk_3}
C {devices/lab_pin.sym} 4900 700 2 0 {name=lMNtest_clk3_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5220 700 0 0 {name=MNtest_clk4 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5240 670 2 0 {name=lMNtest_clk4_d lab=test_clk_3}
C {devices/lab_pin.sym} 5200 700 0 0 {name=lMNtest_clk4_g lab=vreg}
C {devices/lab_pin.sym} 5240 730 2 0 {name=lMNtest_clk4_s lab=vss}
C {devices/lab_pin.sym} 5240 700 2 0 {name=lMNtest_clk4_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 860 0 0 {name=MNtest_data1 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 830 2 0 {name=lMNtest_data1_d lab=test_data}
C {devices/lab_pin.sym} 4180 860 0 0 {name=lMNtest_data1_g lab=vreg}
C {devices/lab_pin.sym} 4220 890 2 0 {name=lMNtest_data1_s lab=test_data_1}
C {devices/lab_pin.sym} 4220 860 2 0 {name=lMNtest_data1_b lab=vss}
T {four W/L 0.42/16 in series: 270 nA at 1.2 V, so a floating pad reads 0} 4260 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4540 860 0 0 {name=MNtest_data2 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4560 830 2 0 {name=lMNtest_data2_d lab=test_data_1}
C {devices/lab_pin.sym} 4520 860 0 0 {name=lMNtest_data2_g lab=vreg}
C {devices/lab_pin.sym} 4560 890 2 0 {name=lMNtest_data2_s lab=test_data_2}
C {devices/lab_pin.sym} 4560 860 2 0 {name=lMNtest_data2_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4880 860 0 0 {name=MNtest_data3 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 830 2 0 {name=lMNtest_data3_d lab=test_data_2}
C {devices/lab_pin.sym} 4860 860 0 0 {name=lMNtest_data3_g lab=vreg}
C {devices/lab_pin.sym} 4900 890 2 0 {name=lMNtest_data3_s lab=test_data_3}
C {devices/lab_pin.sym} 4900 860 2 0 {name=lMNtest_data3_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5220 860 0 0 {name=MNtest_data4 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5240 830 2 0 {name=lMNtest_data4_d lab=test_data_3}
C {devices/lab_pin.sym} 5200 860 0 0 {name=lMNtest_data4_g lab=vreg}
C {devices/lab_pin.sym} 5240 890 2 0 {name=lMNtest_data4_s lab=vss}
C {devices/lab_pin.sym} 5240 860 2 0 {name=lMNtest_data4_b lab=vss}
T {Channel 2 buffer on vraw} 0 1620 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 1700 0 0 {name=RBbuf W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1670 0 0 {name=lRBbuf_p lab=en_reg}
C {devices/lab_pin.sym} 0 1730 0 0 {name=lRBbuf_m lab=buf_nb}
C {devices/lab_pin.sym} -20 1700 0 0 {name=lRBbuf_b lab=vss}
T {1 Mohm from the enable: 0.6 to 1.5 uA, none while deselected} 60 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1700 0 0 {name=MNbufb L=2 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1670 2 0 {name=lMNbufb_d lab=buf_nb}
C {devices/lab_pin.sym} 320 1700 0 0 {name=lMNbufb_g lab=buf_nb}
C {devices/lab_pin.sym} 360 1730 2 0 {name=lMNbufb_s lab=vss}
C {devices/lab_pin.sym} 360 1700 2 0 {name=lMNbufb_b lab=vss}
T {two W/L 1/2 fingers: bias diode, so the tail runs at half the bias} 400 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1700 0 0 {name=MNbuft L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1670 2 0 {name=lMNbuft_d lab=buf_tail}
C {devices/lab_pin.sym} 660 1700 0 0 {name=lMNbuft_g lab=buf_nb}
C {devices/lab_pin.sym} 700 1730 2 0 {name=lMNbuft_s lab=vss}
C {devices/lab_pin.sym} 700 1700 2 0 {name=lMNbuft_b lab=vss}
T {one finger: tail, gm of the pair set low against the pad's pole} 740 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1700 0 0 {name=MNbuf1 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1670 2 0 {name=lMNbuf1_d lab=buf_nd}
C {devices/lab_pin.sym} 1000 1700 0 0 {name=lMNbuf1_g lab=probe}
C {devices/lab_pin.sym} 1040 1730 2 0 {name=lMNbuf1_s lab=buf_tail}
C {devices/lab_pin.sym} 1040 1700 2 0 {name=lMNbuf1_b lab=vss}
T {W/L 4/1: standard VT leaves the pair 0.2 V of drain room at vraw 1.3 V} 1080 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1700 0 0 {name=MNbuf2 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1670 2 0 {name=lMNbuf2_d lab=buf_ob}
C {devices/lab_pin.sym} 1340 1700 0 0 {name=lMNbuf2_g lab=vreg}
C {devices/lab_pin.sym} 1380 1730 2 0 {name=lMNbuf2_s lab=buf_tail}
C {devices/lab_pin.sym} 1380 1700 2 0 {name=lMNbuf2_b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1700 0 0 {name=MPbuf3 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1730 2 0 {name=lMPbuf3_d lab=buf_nd}
C {devices/lab_pin.sym} 1680 1700 0 0 {name=lMPbuf3_g lab=buf_nd}
C {devices/lab_pin.sym} 1720 1670 2 0 {name=lMPbuf3_s lab=vraw}
C {devices/lab_pin.sym} 1720 1700 2 0 {name=lMPbuf3_b lab=vraw}
T {LVT mirror: the pair's drains above its source} 1760 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 1700 0 0 {name=MPbuf4 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 1730 2 0 {name=lMPbuf4_d lab=buf_ob}
C {devices/lab_pin.sym} 2020 1700 0 0 {name=lMPbuf4_g lab=buf_nd}
C {devices/lab_pin.sym} 2060 1670 2 0 {name=lMPbuf4_s lab=vraw}
C {devices/lab_pin.sym} 2060 1700 2 0 {name=lMPbuf4_b lab=vraw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1960 0 0 {name=MPbufo L=1 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1990 2 0 {name=lMPbufo_d lab=probe}
C {devices/lab_pin.sym} -20 1960 0 0 {name=lMPbufo_g lab=buf_ob}
C {devices/lab_pin.sym} 20 1930 2 0 {name=lMPbufo_s lab=vraw}
C {devices/lab_pin.sym} 20 1960 2 0 {name=lMPbufo_b lab=vraw}
T {LVT W/L 16/1, 8 fingers: sources the pull-down and 1 Mohm from vraw 1.3 V, leaks under 0.1 nA at ff_hot} 60 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1960 0 0 {name=MNbufs1 L=2 W=6 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1930 2 0 {name=lMNbufs1_d lab=probe}
C {devices/lab_pin.sym} 320 1960 0 0 {name=lMNbufs1_g lab=buf_nb}
C {devices/lab_pin.sym} 360 1990 2 0 {name=lMNbufs1_s lab=vss}
C {devices/lab_pin.sym} 360 1960 2 0 {name=lMNbufs1_b lab=vss}
T {six fingers each: 6 times the bias puts the pad's pole above crossover at 60 pF} 400 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1960 0 0 {name=MNbufs2 L=2 W=6 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1930 2 0 {name=lMNbufs2_d lab=probe}
C {devices/lab_pin.sym} 660 1960 0 0 {name=lMNbufs2_g lab=buf_nb}
C {devices/lab_pin.sym} 700 1990 2 0 {name=lMNbufs2_s lab=vss}
C {devices/lab_pin.sym} 700 1960 2 0 {name=lMNbufs2_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1960 0 0 {name=MPbufx L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1990 2 0 {name=lMPbufx_d lab=buf_ob}
C {devices/lab_pin.sym} 1000 1960 0 0 {name=lMPbufx_g lab=en_reg}
C {devices/lab_pin.sym} 1040 1930 2 0 {name=lMPbufx_s lab=vraw}
C {devices/lab_pin.sym} 1040 1960 2 0 {name=lMPbufx_b lab=vraw}
T {holds the output device off while deselected} 1080 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1960 0 0 {name=CCbuf model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1930 0 0 {name=lCCbuf_p lab=buf_cz}
C {devices/lab_pin.sym} 1360 1990 0 0 {name=lCCbuf_m lab=probe}
T {0.8 pF Miller} 1420 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 1960 0 0 {name=RZbuf W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1930 0 0 {name=lRZbuf_p lab=buf_ob}
C {devices/lab_pin.sym} 1700 1990 0 0 {name=lRZbuf_m lab=buf_cz}
C {devices/lab_pin.sym} 1680 1960 0 0 {name=lRZbuf_b lab=vss}
T {300 kohm: zero in the left half-plane near crossover} 1760 1950 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2220 0 0 {name=cw_buf_nb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2190 2 0 {name=lcw_buf_nb_p lab=buf_nb}
C {devices/lab_pin.sym} 0 2250 2 0 {name=lcw_buf_nb_m lab=vss}
T {wire estimate} 30 2210 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2220 0 0 {name=cw_buf_tail m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 2190 2 0 {name=lcw_buf_tail_p lab=buf_tail}
C {devices/lab_pin.sym} 300 2250 2 0 {name=lcw_buf_tail_m lab=vss}
T {wire estimate} 330 2210 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2220 0 0 {name=cw_buf_nd m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 2190 2 0 {name=lcw_buf_nd_p lab=buf_nd}
C {devices/lab_pin.sym} 600 2250 2 0 {name=lcw_buf_nd_m lab=vss}
T {wire estimate} 630 2210 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2220 0 0 {name=cw_buf_ob m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2190 2 0 {name=lcw_buf_ob_p lab=buf_ob}
C {devices/lab_pin.sym} 900 2250 2 0 {name=lcw_buf_ob_m lab=vss}
T {wire estimate} 930 2210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2220 0 0 {name=cw_buf_cz m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2190 2 0 {name=lcw_buf_cz_p lab=buf_cz}
C {devices/lab_pin.sym} 1200 2250 2 0 {name=lcw_buf_cz_m lab=vss}
T {wire estimate} 1230 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 1340 0 0 {name=RLa W=0.35 L=305 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 1310 0 0 {name=lRLa_p lab=load_top}
C {devices/lab_pin.sym} 2800 1370 0 0 {name=lRLa_m lab=load_mid}
C {devices/lab_pin.sym} 2780 1340 0 0 {name=lRLa_b lab=vss}
T {305 kohm: about 60% of the load from vreg} 2860 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1340 0 0 {name=MNload L=16 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1310 2 0 {name=lMNload_d lab=load_mid}
C {devices/lab_pin.sym} 3120 1340 0 0 {name=lMNload_g lab=vreg}
C {devices/lab_pin.sym} 3160 1370 2 0 {name=lMNload_s lab=vss}
C {devices/lab_pin.sym} 3160 1340 2 0 {name=lMNload_b lab=vss}
T {W/L 1.6/16 in triode from vreg: its resistance falls at ss_cold and rises at ff_hot, against the resistor} 3200 1330 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 1660 0 0 {name=cw_load_mid m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3100 1630 2 0 {name=lcw_load_mid_p lab=load_mid}
C {devices/lab_pin.sym} 3100 1690 2 0 {name=lcw_load_mid_m lab=vss}
T {wire estimate} 3130 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3480 1500 0 0 {name=MPouts L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 1530 2 0 {name=lMPouts_d lab=load_top}
C {devices/lab_pin.sym} 3460 1500 0 0 {name=lMPouts_g lab=load_en_hb}
C {devices/lab_pin.sym} 3500 1470 2 0 {name=lMPouts_s lab=sink}
C {devices/lab_pin.sym} 3500 1500 2 0 {name=lMPouts_b lab=vreg}
T {stacked under MPout: a resistor to vss leaves the pair 1.2 V to leak across at ff_hot} 3540 1490 0 0 0.2 0.2 {}
