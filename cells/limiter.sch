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
T {An NMOS diode chain and RS set the sense node s, MA inverts it onto the shunt gate x with RPU as load} -600 -730 0 0 0.25 0.25 {}
T {Knee near 1.54 V at tt, 1.68 V at ss_cold and 1.36 V at ff_hot (1 uA points)} -600 -700 0 0 0.25 0.25 {}
T {Sense chain} 0 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MD1 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 2 0 {name=lMD1_t lab=vraw}
C {devices/lab_pin.sym} -20 -500 0 0 {name=lMD1_g lab=vraw}
C {devices/lab_pin.sym} 20 -470 2 0 {name=lMD1_u lab=k1}
C {devices/lab_pin.sym} 20 -500 2 0 {name=lMD1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MD2 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 2 0 {name=lMD2_t lab=k1}
C {devices/lab_pin.sym} 380 -500 0 0 {name=lMD2_g lab=vraw}
C {devices/lab_pin.sym} 420 -470 2 0 {name=lMD2_u lab=k2}
C {devices/lab_pin.sym} 420 -500 2 0 {name=lMD2_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=MD3 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 2 0 {name=lMD3_t lab=k2}
C {devices/lab_pin.sym} 780 -500 0 0 {name=lMD3_g lab=vraw}
C {devices/lab_pin.sym} 820 -470 2 0 {name=lMD3_u lab=k3}
C {devices/lab_pin.sym} 820 -500 2 0 {name=lMD3_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=MD4 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 2 0 {name=lMD4_t lab=k3}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=lMD4_g lab=vraw}
C {devices/lab_pin.sym} 1220 -470 2 0 {name=lMD4_u lab=k4}
C {devices/lab_pin.sym} 1220 -500 2 0 {name=lMD4_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=MD5 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 2 0 {name=lMD5_t lab=k4}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=lMD5_g lab=vraw}
C {devices/lab_pin.sym} 1620 -470 2 0 {name=lMD5_u lab=s}
C {devices/lab_pin.sym} 1620 -500 2 0 {name=lMD5_b lab=vss}
T {W/L 0.42/8, five in series with one gate: one 0.42/40 diode, long to hold the sense current near 60 nA} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -250 0 0 {name=RS W=0.35 L=16000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -280 2 0 {name=lRS_p lab=s}
C {devices/lab_pin.sym} 0 -220 2 0 {name=lRS_m lab=vss}
C {devices/lab_pin.sym} -20 -250 0 0 {name=lRS_b lab=vss}
T {W/L 0.35/16000, about 15 Mohm: 33 nA at 1.25 V (tt), sense at about 60 nA} 40 -260 0 0 0.2 0.2 {}
T {Gain stage} 2200 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -250 0 0 {name=MA L=4 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -280 2 0 {name=lMA_t lab=x}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=lMA_g lab=s}
C {devices/lab_pin.sym} 2220 -220 2 0 {name=lMA_u lab=vss}
C {devices/lab_pin.sym} 2220 -250 2 0 {name=lMA_b lab=vss}
T {W/L 1.5/4: trips at s near 0.45 V, long for a low crowbar current, wide enough to hold 1.73 V at 1 mA (ss_cold)} 2260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -500 0 0 {name=RPU W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -530 2 0 {name=lRPU_p lab=vraw}
C {devices/lab_pin.sym} 2200 -470 2 0 {name=lRPU_m lab=x}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=lRPU_b lab=vss}
T {W/L 0.35/800, about 0.74 Mohm pull-up of the shunt gate} 2240 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -250 0 0 {name=CX model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -280 2 0 {name=lCX_t lab=x}
C {devices/lab_pin.sym} 2800 -220 2 0 {name=lCX_b lab=vss}
T {31x31 MIM, 2 pF: makes x the dominant pole, so the shunt's own gm closes the loop at high frequency} 2840 -260 0 0 0.2 0.2 {}
T {x starts at 0 V, so the shunt conducts at RF onset until RPU charges CX} 2840 -230 0 0 0.2 0.2 {}
T {At RF onset x rises with vraw until the slow sense chain catches up. 2 pF slows x, so vraw peaks at 1.91 V at ss_cold and +10 dBm (2.08 V with 1 pF)} 2840 -200 0 0 0.2 0.2 {}
T {Shunt} 4000 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 -250 0 0 {name=MSH L=0.15 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 -280 2 0 {name=lMSH_t lab=vraw}
C {devices/lab_pin.sym} 3980 -250 0 0 {name=lMSH_g lab=x}
C {devices/lab_pin.sym} 4020 -220 2 0 {name=lMSH_u lab=vss}
C {devices/lab_pin.sym} 4020 -250 2 0 {name=lMSH_b lab=vraw}
T {W/L 200/0.15 in 40 fingers, HVT: 4 mA under 1.82 V at ss_cold, 0.2 uA off at 1.30 V (ff_hot)} 4060 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 100 0 0 {name=cw_s m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 70 2 0 {name=lcw_s_p lab=s}
C {devices/lab_pin.sym} 0 130 2 0 {name=lcw_s_m lab=vss}
T {wire estimate} 30 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 100 0 0 {name=cw_x m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 70 2 0 {name=lcw_x_p lab=x}
C {devices/lab_pin.sym} 400 130 2 0 {name=lcw_x_m lab=vss}
T {wire estimate} 430 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 100 0 0 {name=cw_vraw m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 70 2 0 {name=lcw_vraw_p lab=vraw}
C {devices/lab_pin.sym} 800 130 2 0 {name=lcw_vraw_m lab=vss}
T {wire estimate} 830 90 0 0 0.2 0.2 {}
