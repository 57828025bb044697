v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ==============================================================================
* regulator.sch : series regulator with current-buffer compensation
* ==============================================================================} -400 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -380 -300 0 0 {name=p1 lab=vraw}
C {devices/opin.sym} -380 -260 0 0 {name=p2 lab=vreg}
C {devices/ipin.sym} -380 -220 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -380 -180 0 0 {name=p4 lab=ib}
C {devices/opin.sym} -380 -140 0 0 {name=p5 lab=vfb}
C {devices/opin.sym} -380 -100 0 0 {name=p6 lab=vtap}
C {devices/iopin.sym} -380 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MB1 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W/L 1/4: 50 nA diode, the unit of every mirror} 260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 0 {name=MT L=4 W=3 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {three units: tail below the buffer's bias} 680 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -300 0 0 {name=M1 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l9 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l10 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {LVT pair W/L 8/2: low offset} 1100 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -300 0 0 {name=M2 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -330 0 1 {name=l13 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l14 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1480 -270 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -300 0 0 {name=M3 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l17 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1860 -300 0 0 {name=l18 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l19 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1900 -300 0 1 {name=l20 sig_type=std_logic lab=vraw}
T {LVT mirror: 1.0 V at ss_cold} 1940 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -300 0 0 {name=M4 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l21 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l22 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l23 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l24 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=MPASS L=0.35 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l25 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l26 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l27 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l28 sig_type=std_logic lab=vraw}
T {pass device: dropout under 60 mV at 3 uA} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -40 0 0 {name=MDC L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l29 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l30 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 640 -10 0 1 {name=l31 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 640 -40 0 1 {name=l32 sig_type=std_logic lab=vraw}
T {holds Vsg near a 10 uA surge in dropout, off once vraw - vreg exceeds 0.2 V} 680 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -40 0 0 {name=CX model=cap_mim_m3_1 W=22.36 L=22.36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -70 0 0 {name=l33 sig_type=std_logic lab=lead}
C {devices/lab_pin.sym} 1040 -10 0 0 {name=l34 sig_type=std_logic lab=vraw}
T {1 pF behind RZ: the gate follows vraw below 1 MHz} 1100 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -40 0 0 {name=CC model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -70 0 0 {name=l35 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 1460 -10 0 0 {name=l36 sig_type=std_logic lab=vreg}
T {1.5 pF into the buffer's source, bottom plate on vreg: the tail over it sets the 0.1 V/us that vreg climbs after RF onset} 1520 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -40 0 0 {name=MCG L=1 W=20 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l37 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1860 -40 0 0 {name=l38 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1900 -10 0 1 {name=l39 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 1900 -40 0 1 {name=l40 sig_type=std_logic lab=vss}
T {common gate at the stack's density: buffer sits at the stack node} 1940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -40 0 0 {name=MCS L=4 W=5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l41 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 2280 -40 0 0 {name=l42 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2320 -10 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -40 0 1 {name=l44 sig_type=std_logic lab=vss}
T {five units: above the tail, so the buffer stays on while the amplifier slews} 2360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 220 0 0 {name=MCD L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 1 {name=l45 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 180 220 0 0 {name=l46 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 220 250 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 220 0 1 {name=l48 sig_type=std_logic lab=vss}
T {LVT clamp: the buffer node cannot wind up on a rising vreg} 260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 220 0 0 {name=MPU L=8.7 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 190 0 1 {name=l49 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 600 220 0 0 {name=l50 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 640 250 0 1 {name=l51 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 640 220 0 1 {name=l52 sig_type=std_logic lab=vraw}
T {five fingers against three: balances the buffer's sink, L 8.7 takes out the reference's higher drain voltage} 680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=MRP L=8 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l53 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l54 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l55 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l56 sig_type=std_logic lab=vraw}
T {W/L 2/8 fingers: area for matching} 1100 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 220 0 0 {name=MRN L=4 W=3 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l57 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l58 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 220 0 1 {name=l60 sig_type=std_logic lab=vss}
T {three units: keeps the pull-up's mismatch small against the tail} 1520 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 220 0 0 {name=MSP L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 190 0 1 {name=l61 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1860 220 0 0 {name=l62 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 1900 250 0 1 {name=l63 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l64 sig_type=std_logic lab=vraw}
T {one finger into the cascode stack} 1940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 220 0 0 {name=MD2 L=1 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 190 0 1 {name=l65 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 2280 220 0 0 {name=l66 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 2320 250 0 1 {name=l67 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 2320 220 0 1 {name=l68 sig_type=std_logic lab=vss}
T {stack diode at the common gate's density} 2360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MD1 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l69 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 180 480 0 0 {name=l70 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 220 510 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 480 0 1 {name=l72 sig_type=std_logic lab=vss}
T {weak device in triode: stack node near 0.12 V at every corner} 260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 480 0 0 {name=RT W=0.35 L=2143 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 450 0 0 {name=l73 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 620 510 0 0 {name=l74 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 600 480 0 0 {name=l75 sig_type=std_logic lab=vss}
T {2.14 Mohm: top segment} 680 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 480 0 0 {name=RM W=0.35 L=357 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 450 0 0 {name=l76 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 1040 510 0 0 {name=l77 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l78 sig_type=std_logic lab=vss}
T {vtap at 0.571 of vreg: release 1.05 V} 1100 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 480 0 0 {name=RB W=0.35 L=2500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l79 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 480 0 0 {name=l81 sig_type=std_logic lab=vss}
T {2.5 Mohm: vfb at half of vreg} 1520 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 480 0 0 {name=CFF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l82 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 1880 510 0 0 {name=l83 sig_type=std_logic lab=vreg}
T {0.2 pF: matches the pair gate on vfb} 1940 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 480 0 0 {name=COFF model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 450 0 0 {name=l84 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2300 510 0 0 {name=l85 sig_type=std_logic lab=vraw}
T {20 fF: off follows a fast vraw ramp} 2360 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=MK L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 1 {name=l86 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 180 740 0 0 {name=l87 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 770 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 740 0 1 {name=l89 sig_type=std_logic lab=vss}
T {100 nA against the leaker} 260 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 740 0 0 {name=MPD L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 710 0 1 {name=l90 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 600 740 0 0 {name=l91 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 640 770 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 740 0 1 {name=l93 sig_type=std_logic lab=vss}
T {pass gate low without tail current} 680 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 740 0 0 {name=MQ1 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 710 0 1 {name=l94 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1020 740 0 0 {name=l95 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l96 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1060 740 0 1 {name=l97 sig_type=std_logic lab=vraw}
T {eight L 15 devices gated by ib: weak once biased} 1100 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 740 0 0 {name=MQ2 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 710 0 1 {name=l98 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1440 740 0 0 {name=l99 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1480 770 0 1 {name=l100 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1480 740 0 1 {name=l101 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 1880 740 0 0 {name=MQ3 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 710 0 1 {name=l102 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1860 740 0 0 {name=l103 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1900 770 0 1 {name=l104 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1900 740 0 1 {name=l105 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 2300 740 0 0 {name=MQ4 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 710 0 1 {name=l106 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2280 740 0 0 {name=l107 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l108 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 2320 740 0 1 {name=l109 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MQ5 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l110 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l111 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l112 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l113 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 620 1000 0 0 {name=MQ6 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 970 0 1 {name=l114 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l115 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l116 sig_type=std_logic lab=q6}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l117 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MQ7 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l118 sig_type=std_logic lab=q6}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l119 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l120 sig_type=std_logic lab=q7}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l121 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1000 0 0 {name=MQ8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 970 0 1 {name=l122 sig_type=std_logic lab=q7}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l123 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1480 1030 0 1 {name=l124 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1480 1000 0 1 {name=l125 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1000 0 0 {name=M5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 970 0 1 {name=l126 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1860 1000 0 0 {name=l127 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1900 1030 0 1 {name=l128 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1900 1000 0 1 {name=l129 sig_type=std_logic lab=vraw}
T {copy of the vfb branch} 1940 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1000 0 0 {name=M6 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 970 0 1 {name=l130 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l131 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2320 1030 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 1000 0 1 {name=l133 sig_type=std_logic lab=vss}
T {two units: twice the copy at rest, trips only near full imbalance} 2360 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1260 0 0 {name=MD L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l134 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 180 1260 0 0 {name=l135 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 220 1290 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1260 0 1 {name=l137 sig_type=std_logic lab=vss}
T {takes the excess only} 260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1260 0 0 {name=MNO L=0.5 W=4.62 nf=11 ad=0.7308 as=0.7308 pd=8.52 ps=8.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1230 0 1 {name=l138 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 600 1260 0 0 {name=l139 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 640 1290 0 1 {name=l140 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 640 1260 0 1 {name=l141 sig_type=std_logic lab=vss}
T {eleven fingers of MD} 680 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1260 0 0 {name=MLU L=4 W=3 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l142 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1020 1260 0 0 {name=l143 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1060 1290 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1260 0 1 {name=l145 sig_type=std_logic lab=vss}
T {three units: lift at most 3.6 uA} 1100 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1260 0 0 {name=MPB L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1230 0 1 {name=l146 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1440 1260 0 0 {name=l147 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1480 1290 0 1 {name=l148 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1480 1260 0 1 {name=l149 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1260 0 0 {name=MPO L=0.5 W=20 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1230 0 1 {name=l150 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1860 1260 0 0 {name=l151 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1900 1290 0 1 {name=l152 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1900 1260 0 1 {name=l153 sig_type=std_logic lab=vraw}
T {20 fingers of MPB} 1940 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1260 0 0 {name=MPL L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l154 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2280 1260 0 0 {name=l155 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2320 1290 0 1 {name=l156 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2320 1260 0 1 {name=l157 sig_type=std_logic lab=vraw}
T {stops the lift once the pass device is off} 2360 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1520 0 0 {name=MPS L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1490 0 1 {name=l158 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 180 1520 0 0 {name=l159 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 220 1550 0 1 {name=l160 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 220 1520 0 1 {name=l161 sig_type=std_logic lab=vraw}
T {eight fingers of MPB: sink at most 12 uA} 260 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1520 0 0 {name=MKD L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1490 0 1 {name=l162 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 600 1520 0 0 {name=l163 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 640 1550 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1520 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1520 0 0 {name=MSK L=0.5 W=30 nf=30 ad=4.35 as=4.64 pd=38.7 ps=41.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1490 0 1 {name=l166 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 1020 1520 0 0 {name=l167 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 1060 1550 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1520 0 1 {name=l169 sig_type=std_logic lab=vss}
T {thirty of MKD: takes an overshoot off vreg} 1100 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 1520 0 0 {name=MSC L=0.15 W=20 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 1490 0 1 {name=l170 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1440 1520 0 0 {name=l171 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 1480 1550 0 1 {name=l172 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 1480 1520 0 1 {name=l173 sig_type=std_logic lab=vss}
T {LVT cascode on vtap, L 0.15 to spare vtap: sink idle while vreg is low} 1520 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1520 0 0 {name=MBL L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1490 0 1 {name=l174 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1860 1520 0 0 {name=l175 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1900 1550 0 1 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 1520 0 1 {name=l177 sig_type=std_logic lab=vss}
T {two units: standing pass current} 1940 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 1720 0 0 {name=cw_pg m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 1690 2 0 {name=lcw_pg_p lab=pg}
C {devices/lab_pin.sym} 2300 1750 2 0 {name=lcw_pg_m lab=vss}
T {wire estimate} 2330 1710 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1980 0 0 {name=cw_buffer m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1950 2 0 {name=lcw_buffer_p lab=buffer}
C {devices/lab_pin.sym} 200 2010 2 0 {name=lcw_buffer_m lab=vss}
T {wire estimate} 230 1970 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 1980 0 0 {name=cw_nd m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 1950 2 0 {name=lcw_nd_p lab=nd}
C {devices/lab_pin.sym} 620 2010 2 0 {name=lcw_nd_m lab=vss}
T {wire estimate} 650 1970 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1980 0 0 {name=cw_tail m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 1950 2 0 {name=lcw_tail_p lab=tail}
C {devices/lab_pin.sym} 1040 2010 2 0 {name=lcw_tail_m lab=vss}
T {wire estimate} 1070 1970 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 1980 0 0 {name=cw_off m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1460 1950 2 0 {name=lcw_off_p lab=off}
C {devices/lab_pin.sym} 1460 2010 2 0 {name=lcw_off_m lab=vss}
T {wire estimate} 1490 1970 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 1980 0 0 {name=cw_ib m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 1950 2 0 {name=lcw_ib_p lab=ib}
C {devices/lab_pin.sym} 1880 2010 2 0 {name=lcw_ib_m lab=vss}
T {wire estimate} 1910 1970 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 1980 0 0 {name=cw_cascode m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 1950 2 0 {name=lcw_cascode_p lab=cascode}
C {devices/lab_pin.sym} 2300 2010 2 0 {name=lcw_cascode_m lab=vss}
T {wire estimate} 2330 1970 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2240 0 0 {name=cw_pullup m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2210 2 0 {name=lcw_pullup_p lab=pullup}
C {devices/lab_pin.sym} 200 2270 2 0 {name=lcw_pullup_m lab=vss}
T {wire estimate} 230 2230 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 2240 0 0 {name=cw_stack m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 2210 2 0 {name=lcw_stack_p lab=stack}
C {devices/lab_pin.sym} 620 2270 2 0 {name=lcw_stack_m lab=vss}
T {wire estimate} 650 2230 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 2240 0 0 {name=cw_up m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 2210 2 0 {name=lcw_up_p lab=up}
C {devices/lab_pin.sym} 1040 2270 2 0 {name=lcw_up_m lab=vss}
T {wire estimate} 1070 2230 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 2240 0 0 {name=cw_bd m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1460 2210 2 0 {name=lcw_bd_p lab=bd}
C {devices/lab_pin.sym} 1460 2270 2 0 {name=lcw_bd_m lab=vss}
T {wire estimate} 1490 2230 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 2240 0 0 {name=cw_su m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 2210 2 0 {name=lcw_su_p lab=su}
C {devices/lab_pin.sym} 1880 2270 2 0 {name=lcw_su_m lab=vss}
T {wire estimate} 1910 2230 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 2240 0 0 {name=cw_sp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 2210 2 0 {name=lcw_sp_p lab=sp}
C {devices/lab_pin.sym} 2300 2270 2 0 {name=lcw_sp_m lab=vss}
T {wire estimate} 2330 2230 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2500 0 0 {name=cw_kd m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2470 2 0 {name=lcw_kd_p lab=kd}
C {devices/lab_pin.sym} 200 2530 2 0 {name=lcw_kd_m lab=vss}
T {wire estimate} 230 2490 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 2500 0 0 {name=cw_ks m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 2470 2 0 {name=lcw_ks_p lab=ks}
C {devices/lab_pin.sym} 620 2530 2 0 {name=lcw_ks_m lab=vss}
T {wire estimate} 650 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1520 0 0 {name=RZ W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 1490 0 0 {name=l178 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2300 1550 0 0 {name=l179 sig_type=std_logic lab=lead}
C {devices/lab_pin.sym} 2280 1520 0 0 {name=l180 sig_type=std_logic lab=vss}
T {150 kohm under CX: lead zero near 1 MHz against the buffer's pole} 2360 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 2500 0 0 {name=cw_lead m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 2470 2 0 {name=lcw_lead_p lab=lead}
C {devices/lab_pin.sym} 1040 2530 2 0 {name=lcw_lead_m lab=vss}
T {wire estimate} 1070 2490 0 0 0.2 0.2 {}
