v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ==============================================================================
* regulator.sch : series regulator with Miller-compensated OTA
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
T {W/L 1/4: 50 nA diode} 260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 0 {name=MT L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {five units: 0.25 uA tail} 680 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -300 0 0 {name=M1 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l9 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l10 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {LVT pair W/L 8/2: 0.25 V headroom, low offset} 1100 -370 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=MPASS L=0.35 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l25 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l26 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l27 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l28 sig_type=std_logic lab=vraw}
T {pass device: dropout under 60 mV at 3 uA} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -40 0 0 {name=CC model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l29 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l30 sig_type=std_logic lab=vreg}
T {Miller 9.8 pF, bottom plate on vreg} 680 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 -40 0 0 {name=RZ W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -70 0 0 {name=l31 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1040 -10 0 0 {name=l32 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l33 sig_type=std_logic lab=vss}
T {nulling resistor: zero moves left at no load} 1100 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 -40 0 0 {name=RT W=0.35 L=2143 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 -70 0 0 {name=l34 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1460 -10 0 0 {name=l35 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 1440 -40 0 0 {name=l36 sig_type=std_logic lab=vss}
T {2.14 Mohm: top segment} 1520 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 -40 0 0 {name=RM W=0.35 L=357 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 -70 0 0 {name=l37 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 1880 -10 0 0 {name=l38 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 1860 -40 0 0 {name=l39 sig_type=std_logic lab=vss}
T {vtap at 0.571 of vreg: release 1.05 V} 1940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 -40 0 0 {name=RB W=0.35 L=2500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 -70 0 0 {name=l40 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 2300 -10 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 -40 0 0 {name=l42 sig_type=std_logic lab=vss}
T {2.5 Mohm: vfb at half of vreg} 2360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 220 0 0 {name=COFF model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 190 0 0 {name=l43 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 200 250 0 0 {name=l44 sig_type=std_logic lab=vraw}
T {20 fF: off follows a fast vraw ramp} 260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 220 0 0 {name=MK L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 190 0 1 {name=l45 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 600 220 0 0 {name=l46 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 640 250 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 220 0 1 {name=l48 sig_type=std_logic lab=vss}
T {100 nA against the leaker} 680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MPD L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l49 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l50 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l52 sig_type=std_logic lab=vss}
T {Miller node low without tail current} 1100 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 220 0 0 {name=MQ1 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l53 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l54 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l55 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1480 220 0 1 {name=l56 sig_type=std_logic lab=vraw}
T {eight L 15 devices gated by ib: weak once biased} 1520 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 220 0 0 {name=MQ2 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 190 0 1 {name=l57 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1860 220 0 0 {name=l58 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1900 250 0 1 {name=l59 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l60 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 2300 220 0 0 {name=MQ3 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 190 0 1 {name=l61 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2280 220 0 0 {name=l62 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2320 250 0 1 {name=l63 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2320 220 0 1 {name=l64 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MQ4 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l65 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 180 480 0 0 {name=l66 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 510 0 1 {name=l67 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 220 480 0 1 {name=l68 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 620 480 0 0 {name=MQ5 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 450 0 1 {name=l69 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 600 480 0 0 {name=l70 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 640 510 0 1 {name=l71 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 640 480 0 1 {name=l72 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 1040 480 0 0 {name=MQ6 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l73 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l74 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l75 sig_type=std_logic lab=q6}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l76 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 1460 480 0 0 {name=MQ7 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l77 sig_type=std_logic lab=q6}
C {devices/lab_pin.sym} 1440 480 0 0 {name=l78 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1480 510 0 1 {name=l79 sig_type=std_logic lab=q7}
C {devices/lab_pin.sym} 1480 480 0 1 {name=l80 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 1880 480 0 0 {name=MQ8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 450 0 1 {name=l81 sig_type=std_logic lab=q7}
C {devices/lab_pin.sym} 1860 480 0 0 {name=l82 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1900 510 0 1 {name=l83 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1900 480 0 1 {name=l84 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 480 0 0 {name=M5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 450 0 1 {name=l85 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 2280 480 0 0 {name=l86 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2320 510 0 1 {name=l87 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2320 480 0 1 {name=l88 sig_type=std_logic lab=vraw}
T {full copy of the vfb branch: fast onset} 2360 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=M6 L=4 W=3.15 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 1 {name=l89 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 180 740 0 0 {name=l90 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 770 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 740 0 1 {name=l92 sig_type=std_logic lab=vss}
T {onset near 1.22 V, clear of rest} 260 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 740 0 0 {name=MD L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 710 0 1 {name=l93 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 600 740 0 0 {name=l94 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 640 770 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 740 0 1 {name=l96 sig_type=std_logic lab=vss}
T {takes the excess only} 680 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 740 0 0 {name=MNO L=0.5 W=4.62 nf=11 ad=0.7308 as=0.7308 pd=8.52 ps=8.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 710 0 1 {name=l97 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1020 740 0 0 {name=l98 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l99 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1060 740 0 1 {name=l100 sig_type=std_logic lab=vss}
T {eleven fingers of MD} 1100 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 740 0 0 {name=MLU L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 710 0 1 {name=l101 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1440 740 0 0 {name=l102 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1480 770 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 740 0 1 {name=l104 sig_type=std_logic lab=vss}
T {three units: lift at most 3.6 uA} 1520 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 740 0 0 {name=MPB L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 710 0 1 {name=l105 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1860 740 0 0 {name=l106 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1900 770 0 1 {name=l107 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1900 740 0 1 {name=l108 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 2300 740 0 0 {name=MPO L=0.5 W=20 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 710 0 1 {name=l109 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 2280 740 0 0 {name=l110 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l111 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2320 740 0 1 {name=l112 sig_type=std_logic lab=vraw}
T {20 fingers of MPB} 2360 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MPL L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l113 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l114 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l115 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l116 sig_type=std_logic lab=vraw}
T {stops the lift once the pass device is off} 260 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1000 0 0 {name=M7 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 970 0 1 {name=l117 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l118 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l119 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l120 sig_type=std_logic lab=vraw}
T {half of the vfb branch} 680 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=M8 L=4 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l121 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l122 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l124 sig_type=std_logic lab=vss}
T {onset near 1.15 V} 1100 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1000 0 0 {name=MDP L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 970 0 1 {name=l125 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l126 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1480 1030 0 1 {name=l127 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1480 1000 0 1 {name=l128 sig_type=std_logic lab=vraw}
T {takes the deficit only, standard VT: no leak at ff_hot} 1520 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1000 0 0 {name=MPO2 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 970 0 1 {name=l129 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1860 1000 0 0 {name=l130 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1900 1030 0 1 {name=l131 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1900 1000 0 1 {name=l132 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1000 0 0 {name=MDN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 970 0 1 {name=l133 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l134 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 2320 1030 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 1000 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1260 0 0 {name=MNO2 L=0.5 W=3.78 nf=9 ad=0.609 as=0.609 pd=7.1 ps=7.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l137 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 180 1260 0 0 {name=l138 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 220 1290 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1260 0 1 {name=l140 sig_type=std_logic lab=vss}
T {nine fingers: weak, so vreg does not outrun a slow rail} 260 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1560 0 0 {name=cw_pg m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1530 2 0 {name=lcw_pg_p lab=pg}
C {devices/lab_pin.sym} 200 1590 2 0 {name=lcw_pg_m lab=vss}
T {wire estimate} 230 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1560 0 0 {name=cw_pz m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 1530 2 0 {name=lcw_pz_p lab=pz}
C {devices/lab_pin.sym} 500 1590 2 0 {name=lcw_pz_m lab=vss}
T {wire estimate} 530 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1560 0 0 {name=cw_nd m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 1530 2 0 {name=lcw_nd_p lab=nd}
C {devices/lab_pin.sym} 800 1590 2 0 {name=lcw_nd_m lab=vss}
T {wire estimate} 830 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 1560 0 0 {name=cw_tail m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 1530 2 0 {name=lcw_tail_p lab=tail}
C {devices/lab_pin.sym} 1100 1590 2 0 {name=lcw_tail_m lab=vss}
T {wire estimate} 1130 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1560 0 0 {name=cw_off m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 1530 2 0 {name=lcw_off_p lab=off}
C {devices/lab_pin.sym} 1400 1590 2 0 {name=lcw_off_m lab=vss}
T {wire estimate} 1430 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1560 0 0 {name=cw_ib m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 1530 2 0 {name=lcw_ib_p lab=ib}
C {devices/lab_pin.sym} 1700 1590 2 0 {name=lcw_ib_m lab=vss}
T {wire estimate} 1730 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1560 0 0 {name=cw_up m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1530 2 0 {name=lcw_up_p lab=up}
C {devices/lab_pin.sym} 2000 1590 2 0 {name=lcw_up_m lab=vss}
T {wire estimate} 2030 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 1560 0 0 {name=cw_bd m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 1530 2 0 {name=lcw_bd_p lab=bd}
C {devices/lab_pin.sym} 2300 1590 2 0 {name=lcw_bd_m lab=vss}
T {wire estimate} 2330 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1760 0 0 {name=cw_su m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1730 2 0 {name=lcw_su_p lab=su}
C {devices/lab_pin.sym} 200 1790 2 0 {name=lcw_su_m lab=vss}
T {wire estimate} 230 1750 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1760 0 0 {name=cw_sp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 1730 2 0 {name=lcw_sp_p lab=sp}
C {devices/lab_pin.sym} 500 1790 2 0 {name=lcw_sp_m lab=vss}
T {wire estimate} 530 1750 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1760 0 0 {name=cw_dn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 1730 2 0 {name=lcw_dn_p lab=dn}
C {devices/lab_pin.sym} 800 1790 2 0 {name=lcw_dn_m lab=vss}
T {wire estimate} 830 1750 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 1760 0 0 {name=cw_dm m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 1730 2 0 {name=lcw_dm_p lab=dm}
C {devices/lab_pin.sym} 1100 1790 2 0 {name=lcw_dm_m lab=vss}
T {wire estimate} 1130 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1260 0 0 {name=MPS L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1230 0 1 {name=lMPS_s sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 600 1260 0 0 {name=lMPS_g sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 640 1290 0 1 {name=lMPS_d sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 640 1260 0 1 {name=lMPS_b sig_type=std_logic lab=vraw}
T {eight fingers of MPB: sink at most 12 uA} 680 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1260 0 0 {name=MKD L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=lMKD_d sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 1020 1260 0 0 {name=lMKD_g sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 1060 1290 0 1 {name=lMKD_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1260 0 1 {name=lMKD_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1260 0 0 {name=MSK L=0.5 W=30 nf=30 ad=4.35 as=4.64 pd=38.7 ps=41.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1230 0 1 {name=lMSK_d sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 1440 1260 0 0 {name=lMSK_g sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 1480 1290 0 1 {name=lMSK_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 1260 0 1 {name=lMSK_b sig_type=std_logic lab=vss}
T {thirty of MKD: takes the Miller current and the raw-rail surge off vreg} 1520 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1260 0 0 {name=MBL L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1230 0 1 {name=lMBL_d sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1860 1260 0 0 {name=lMBL_g sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1900 1290 0 1 {name=lMBL_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 1260 0 1 {name=lMBL_b sig_type=std_logic lab=vss}
T {two units: standing pass current} 1940 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1260 0 0 {name=CFF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1230 0 0 {name=lCFF_t sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 2300 1290 0 0 {name=lCFF_b sig_type=std_logic lab=vreg}
T {0.2 pF: matches the pair gate on vfb} 2360 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1760 0 0 {name=cw_kd m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 1730 2 0 {name=lcw_kd_p lab=kd}
C {devices/lab_pin.sym} 1400 1790 2 0 {name=lcw_kd_m lab=vss}
T {wire estimate} 1430 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 1260 0 0 {name=CK model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1230 0 0 {name=lCK_t sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 2720 1290 0 0 {name=lCK_b sig_type=std_logic lab=vraw}
T {3.2 pF from vraw: a rising raw rail opens the sink before vreg overshoots} 2780 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 1520 0 0 {name=MSC L=0.15 W=20 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2740 1490 0 1 {name=lMSC_d sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 2700 1520 0 0 {name=lMSC_g sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 2740 1550 0 1 {name=lMSC_s sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 2740 1520 0 1 {name=lMSC_b sig_type=std_logic lab=vss}
T {LVT cascode on vtap, L 0.15 to spare vtap: sink idle while vreg is low} 2780 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1760 0 0 {name=cw_ks m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 1730 2 0 {name=lcw_ks_p lab=ks}
C {devices/lab_pin.sym} 1700 1790 2 0 {name=lcw_ks_m lab=vss}
T {wire estimate} 1730 1750 0 0 0.2 0.2 {}
