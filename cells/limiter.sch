v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -600 -1000 0 0 0.3 0.3 {}
T {limiter.sch : raw-rail shunt limiter, bias-free} -600 -970 0 0 0.3 0.3 {}
T {==============================================================================} -600 -940 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -860 0 0 {name=p1 lab=vraw}
C {devices/iopin.sym} -500 -820 0 0 {name=p2 lab=vss}
T {A diode-connected PMOS stack senses vraw into a res_high_po pull-down whose node gates the shunt} -600 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MP1 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 2 0 {name=lMP1_t lab=vraw}
C {devices/lab_pin.sym} -20 -400 0 0 {name=lMP1_g lab=s1}
C {devices/lab_pin.sym} 20 -370 2 0 {name=lMP1_u lab=s1}
C {devices/lab_pin.sym} 20 -400 2 0 {name=lMP1_b lab=vraw}
T {W/L 0.42/4, two LVT diodes, bulk on source: knee near 1.45 V at tt, 76 nA at 1.25 V} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=MP2 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 2 0 {name=lMP2_t lab=s1}
C {devices/lab_pin.sym} 480 -400 0 0 {name=lMP2_g lab=gate}
C {devices/lab_pin.sym} 520 -370 2 0 {name=lMP2_u lab=gate}
C {devices/lab_pin.sym} 520 -400 2 0 {name=lMP2_b lab=s1}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1 W=0.35 L=8000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 2 0 {name=lR1_p lab=gate}
C {devices/lab_pin.sym} 0 -70 2 0 {name=lR1_m lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=lR1_b lab=vss}
T {W/L 0.35/8000, about 7.4 Mohm: the gate reaches 0.5 V at under 100 nA of stack current} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=Cff model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 2 0 {name=lCff_t lab=vraw}
C {devices/lab_pin.sym} 500 -70 2 0 {name=lCff_b lab=gate}
T {6x6 MIM to the gate: a fast path from vraw at onset; about 0.1 of the rail step reaches the gate} 540 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN1 L=0.15 W=400 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 2 0 {name=lMN1_t lab=vraw}
C {devices/lab_pin.sym} 980 -100 0 0 {name=lMN1_g lab=gate}
C {devices/lab_pin.sym} 1020 -70 2 0 {name=lMN1_u lab=vss}
C {devices/lab_pin.sym} 1020 -100 2 0 {name=lMN1_b lab=vss}
T {W/L 400/0.15 in 80 fingers: 1 mA at 1.86 V (tt), to carry 20 mA with metal to match} 1060 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -100 0 0 {name=cw_gate m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 -130 2 0 {name=lcw_gate_p lab=gate}
C {devices/lab_pin.sym} 1600 -70 2 0 {name=lcw_gate_m lab=vss}
T {wire estimate} 1630 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 -100 0 0 {name=cw_s1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 -130 2 0 {name=lcw_s1_p lab=s1}
C {devices/lab_pin.sym} 1800 -70 2 0 {name=lcw_s1_m lab=vss}
T {wire estimate} 1830 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 200 0 0 {name=cw_vraw m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 170 2 0 {name=lcw_vraw_p lab=vraw}
C {devices/lab_pin.sym} 1600 230 2 0 {name=lcw_vraw_m lab=vss}
T {wire estimate} 1630 190 0 0 0.2 0.2 {}
