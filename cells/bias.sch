v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ==============================================================================
* bias.sch : nano-ampere self-biased current reference
* ==============================================================================} -400 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -380 -300 0 0 {name=p1 lab=vraw}
C {devices/opin.sym} -380 -260 0 0 {name=p2 lab=ib_ota}
C {devices/opin.sym} -380 -220 0 0 {name=p3 lab=ib_por}
C {devices/iopin.sym} -380 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MN1 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W/L 2/4: weak inversion diode} 260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 0 {name=MN2 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l5 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l6 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l7 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W/L 16/4: K = 8 against MN1} 680 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 -300 0 0 {name=R1 W=0.35 L=1400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -330 0 0 {name=l9 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1040 -270 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l11 sig_type=std_logic lab=vss}
T {sets 50 nA from n UT ln 8} 1100 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -300 0 0 {name=MP1 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -270 0 1 {name=l12 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l13 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1480 -330 0 1 {name=l14 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1480 -300 0 1 {name=l15 sig_type=std_logic lab=vraw}
T {LVT mirror: 0.66 V at ss_cold} 1520 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -300 0 0 {name=MP2 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l16 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1860 -300 0 0 {name=l17 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l18 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1900 -300 0 1 {name=l19 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -300 0 0 {name=MP3 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l20 sig_type=std_logic lab=ib_ota}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l21 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l22 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l23 sig_type=std_logic lab=vraw}
T {unit mirror: 50 nA} 2360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -40 0 0 {name=MP4 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l24 sig_type=std_logic lab=ib_por}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l25 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l26 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l27 sig_type=std_logic lab=vraw}
T {unit mirror: 50 nA} 260 -110 0 0 0.2 0.2 {}
T {MP5's 100 nA now pays for the reset comparator's doubled tail.} 680 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -40 0 0 {name=MS1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l32 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l33 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -40 0 1 {name=l35 sig_type=std_logic lab=vss}
T {start-up pull on pgate} 1100 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -40 0 0 {name=MS2 L=4 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -70 0 1 {name=l36 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1440 -40 0 0 {name=l37 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1480 -10 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -40 0 1 {name=l39 sig_type=std_logic lab=vss}
T {16 units: beats the leaker at ff_hot} 1520 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -40 0 0 {name=MP6 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -10 0 1 {name=l40 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 1860 -40 0 0 {name=l41 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l42 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1900 -40 0 1 {name=l43 sig_type=std_logic lab=vraw}
T {lifts sg once up} 1940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -40 0 0 {name=MS3 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l44 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 2280 -40 0 0 {name=l45 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 2320 -10 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -40 0 1 {name=l47 sig_type=std_logic lab=vss}
T {holds sg low while starting} 2360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 220 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 190 0 0 {name=l48 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 200 250 0 0 {name=l49 sig_type=std_logic lab=vss}
T {0.8 pF: sg stays low against the leaker gates} 260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 220 0 0 {name=MK1 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 250 0 1 {name=l50 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l51 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 640 190 0 1 {name=l52 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 640 220 0 1 {name=l53 sig_type=std_logic lab=vraw}
T {LVT 0.42/8 stack: bias up before vraw passes 1.1 V on a 10 us ramp at ss_cold} 680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 220 0 0 {name=MK2 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l54 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l55 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l56 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l57 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 220 0 0 {name=MK3 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l58 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l59 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l60 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1480 220 0 1 {name=l61 sig_type=std_logic lab=vraw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 220 0 0 {name=MK4 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 250 0 1 {name=l62 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1860 220 0 0 {name=l63 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 1900 190 0 1 {name=l64 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l65 sig_type=std_logic lab=vraw}
C {devices/capa.sym} 200 480 0 0 {name=cw_ngate m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 450 2 0 {name=lcw_ngate_p lab=ngate}
C {devices/lab_pin.sym} 200 510 2 0 {name=lcw_ngate_m lab=vss}
T {wire estimate} 230 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 480 0 0 {name=cw_pgate m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 450 2 0 {name=lcw_pgate_p lab=pgate}
C {devices/lab_pin.sym} 500 510 2 0 {name=lcw_pgate_m lab=vss}
T {wire estimate} 530 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 480 0 0 {name=cw_su m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 450 2 0 {name=lcw_su_p lab=su}
C {devices/lab_pin.sym} 800 510 2 0 {name=lcw_su_m lab=vss}
T {wire estimate} 830 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 480 0 0 {name=cw_sg m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 450 2 0 {name=lcw_sg_p lab=sg}
C {devices/lab_pin.sym} 1100 510 2 0 {name=lcw_sg_m lab=vss}
T {wire estimate} 1130 470 0 0 0.2 0.2 {}
