v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ==============================================================================
* por.sch : power-on reset comparator and reset drivers
* ==============================================================================} -400 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -380 -300 0 0 {name=p1 lab=vraw}
C {devices/iopin.sym} -380 -260 0 0 {name=p2 lab=vreg}
C {devices/ipin.sym} -380 -220 0 0 {name=p3 lab=vtap}
C {devices/ipin.sym} -380 -180 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -380 -140 0 0 {name=p5 lab=vref_ok}
C {devices/ipin.sym} -380 -100 0 0 {name=p6 lab=ib}
C {devices/opin.sym} -380 -60 0 0 {name=p7 lab=por_h}
C {devices/opin.sym} -380 -20 0 0 {name=p8 lab=por_n}
C {devices/iopin.sym} -380 20 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MB1 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W/L 1/4: 50 nA diode} 260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 0 {name=MT L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {two units: 100 nA tail for a fast brown-out} 680 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -300 0 0 {name=M1 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l9 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l10 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {LVT pair W/L 6/2: works at 1.0 V} 1100 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -300 0 0 {name=M2 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -330 0 1 {name=l13 sig_type=std_logic lab=co}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l14 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1480 -270 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -300 0 0 {name=M3 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l17 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1860 -300 0 0 {name=l18 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l19 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1900 -300 0 1 {name=l20 sig_type=std_logic lab=vraw}
T {LVT mirror: 0.6 V at ss_cold} 1940 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -300 0 0 {name=M4 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l21 sig_type=std_logic lab=co}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l22 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l23 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l24 sig_type=std_logic lab=vraw}
T {co high once vtap passes vref} 2360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=MK L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l25 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l26 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l28 sig_type=std_logic lab=vss}
T {100 nA against the leaker} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -40 0 0 {name=MDEF L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l29 sig_type=std_logic lab=co}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l30 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 640 -10 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -40 0 1 {name=l32 sig_type=std_logic lab=vss}
T {reset without tail current} 680 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -40 0 0 {name=MNA L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l33 sig_type=std_logic lab=por_h}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l34 sig_type=std_logic lab=co}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l35 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1060 -40 0 1 {name=l36 sig_type=std_logic lab=vss}
T {NAND: long NMOS, co rests at 0.3 V} 1100 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -40 0 0 {name=MNB L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -70 0 1 {name=l37 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1440 -40 0 0 {name=l38 sig_type=std_logic lab=vref_ok}
C {devices/lab_pin.sym} 1480 -10 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -40 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -40 0 0 {name=MPA L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -10 0 1 {name=l41 sig_type=std_logic lab=por_h}
C {devices/lab_pin.sym} 1860 -40 0 0 {name=l42 sig_type=std_logic lab=co}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l43 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1900 -40 0 1 {name=l44 sig_type=std_logic lab=vraw}
T {LVT 2/0.35: trips with co nearer vraw} 1940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -40 0 0 {name=MPB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -10 0 1 {name=l45 sig_type=std_logic lab=por_h}
C {devices/lab_pin.sym} 2280 -40 0 0 {name=l46 sig_type=std_logic lab=vref_ok}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l47 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 2320 -40 0 1 {name=l48 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MPN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 1 {name=l49 sig_type=std_logic lab=por_n}
C {devices/lab_pin.sym} 180 220 0 0 {name=l50 sig_type=std_logic lab=por_h}
C {devices/lab_pin.sym} 220 190 0 1 {name=l51 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 220 220 0 1 {name=l52 sig_type=std_logic lab=vreg}
T {vreg inverter: off while por_h is at vraw} 260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 220 0 0 {name=MNN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 190 0 1 {name=l53 sig_type=std_logic lab=por_n}
C {devices/lab_pin.sym} 600 220 0 0 {name=l54 sig_type=std_logic lab=por_h}
C {devices/lab_pin.sym} 640 250 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 220 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=MQ1 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l57 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l58 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l59 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l60 sig_type=std_logic lab=vraw}
T {eight L 15 devices gated by ib: weak once biased} 1100 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 220 0 0 {name=MQ2 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l61 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l62 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l63 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1480 220 0 1 {name=l64 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 1880 220 0 0 {name=MQ3 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 250 0 1 {name=l65 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1860 220 0 0 {name=l66 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1900 190 0 1 {name=l67 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l68 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 2300 220 0 0 {name=MQ4 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 250 0 1 {name=l69 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 2280 220 0 0 {name=l70 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2320 190 0 1 {name=l71 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2320 220 0 1 {name=l72 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MQ5 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 1 {name=l73 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 180 480 0 0 {name=l74 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 450 0 1 {name=l75 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 220 480 0 1 {name=l76 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 620 480 0 0 {name=MQ6 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 510 0 1 {name=l77 sig_type=std_logic lab=q6}
C {devices/lab_pin.sym} 600 480 0 0 {name=l78 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 640 450 0 1 {name=l79 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 640 480 0 1 {name=l80 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 480 0 0 {name=COFF model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 450 0 0 {name=l81 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1040 510 0 0 {name=l82 sig_type=std_logic lab=vraw}
T {20 fF: off follows a fast vraw ramp} 1100 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 480 0 0 {name=M1B L=2 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l83 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1440 480 0 0 {name=l84 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 1480 510 0 1 {name=l85 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 1480 480 0 1 {name=l86 sig_type=std_logic lab=vss}
T {three times M1 once released: about 35 mV of hysteresis at vtap} 1520 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 480 0 0 {name=MH L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 450 0 1 {name=l87 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 1860 480 0 0 {name=l88 sig_type=std_logic lab=co}
C {devices/lab_pin.sym} 1900 510 0 1 {name=l89 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1900 480 0 1 {name=l90 sig_type=std_logic lab=vss}
T {switched in by co: the comparator holds its decision} 1940 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 480 0 0 {name=MQ7 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 510 0 1 {name=l91 sig_type=std_logic lab=q7}
C {devices/lab_pin.sym} 2280 480 0 0 {name=l92 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2320 450 0 1 {name=l93 sig_type=std_logic lab=q6}
C {devices/lab_pin.sym} 2320 480 0 1 {name=l94 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8.sym} 2300 740 0 0 {name=MQ8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l95 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2280 740 0 0 {name=l96 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2320 710 0 1 {name=l97 sig_type=std_logic lab=q7}
C {devices/lab_pin.sym} 2320 740 0 1 {name=l98 sig_type=std_logic lab=vraw}
C {devices/capa.sym} 200 740 0 0 {name=cw_co m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 710 2 0 {name=lcw_co_p lab=co}
C {devices/lab_pin.sym} 200 770 2 0 {name=lcw_co_m lab=vss}
T {wire estimate} 230 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 740 0 0 {name=cw_nd m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 710 2 0 {name=lcw_nd_p lab=nd}
C {devices/lab_pin.sym} 500 770 2 0 {name=lcw_nd_m lab=vss}
T {wire estimate} 530 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 740 0 0 {name=cw_tail m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 710 2 0 {name=lcw_tail_p lab=tail}
C {devices/lab_pin.sym} 800 770 2 0 {name=lcw_tail_m lab=vss}
T {wire estimate} 830 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 740 0 0 {name=cw_mid m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 710 2 0 {name=lcw_mid_p lab=mid}
C {devices/lab_pin.sym} 1100 770 2 0 {name=lcw_mid_m lab=vss}
T {wire estimate} 1130 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 740 0 0 {name=cw_off m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 710 2 0 {name=lcw_off_p lab=off}
C {devices/lab_pin.sym} 1400 770 2 0 {name=lcw_off_m lab=vss}
T {wire estimate} 1430 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 740 0 0 {name=cw_ib m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 710 2 0 {name=lcw_ib_p lab=ib}
C {devices/lab_pin.sym} 1700 770 2 0 {name=lcw_ib_m lab=vss}
T {wire estimate} 1730 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 740 0 0 {name=cw_hs m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 710 2 0 {name=lcw_hs_p lab=hs}
C {devices/lab_pin.sym} 2000 770 2 0 {name=lcw_hs_m lab=vss}
T {wire estimate} 2030 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MHF L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l99 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l100 sig_type=std_logic lab=steady}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l101 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l102 sig_type=std_logic lab=vss}
T {M1B out while vraw falls fast} 260 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1000 0 0 {name=MST L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l103 sig_type=std_logic lab=steady}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l104 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 640 970 0 1 {name=l105 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l106 sig_type=std_logic lab=vraw}
T {copy of M1's current holds steady high} 680 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=MSL L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l107 sig_type=std_logic lab=steady}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l108 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l109 sig_type=std_logic lab=slope}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l110 sig_type=std_logic lab=vss}
T {about 13 nA at rest, held by RSL} 1100 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1000 0 0 {name=CSL model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 0 {name=l111 sig_type=std_logic lab=slope}
C {devices/lab_pin.sym} 1460 1030 0 0 {name=l112 sig_type=std_logic lab=vraw}
T {1 pF from vraw} 1520 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 1000 0 0 {name=RSL W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 970 0 0 {name=l113 sig_type=std_logic lab=slope}
C {devices/lab_pin.sym} 1880 1030 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 1000 0 0 {name=l115 sig_type=std_logic lab=vss}
T {1 Mohm: slope rests near 0 V} 1940 930 0 0 0.2 0.2 {}
T {A raw rail that falls faster than about 0.1 V/us pulls slope below ground, MSL then sinks more than MST gives and steady
drops, so M1B goes out and the comparator trips at its release level (vreg about 1.05 V). This asserts the reset before vreg
reaches 0.90 V in a fast brown-out. Slow ramps leave M1B in, so the levels still come from the divider, vref and M1B.} -400 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 1000 0 0 {name=cw_steady m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 970 2 0 {name=lcw_steady_p lab=steady}
C {devices/lab_pin.sym} 2300 1030 2 0 {name=lcw_steady_m lab=vss}
T {wire estimate} 2330 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 1000 0 0 {name=cw_slope m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2600 970 2 0 {name=lcw_slope_p lab=slope}
C {devices/lab_pin.sym} 2600 1030 2 0 {name=lcw_slope_m lab=vss}
T {wire estimate} 2630 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 1000 0 0 {name=cw_hb m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2900 970 2 0 {name=lcw_hb_p lab=hb}
C {devices/lab_pin.sym} 2900 1030 2 0 {name=lcw_hb_m lab=vss}
T {wire estimate} 2930 990 0 0 0.2 0.2 {}
