v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -600 -1000 0 0 0.3 0.3 {}
T {multiplier.sch : class-C Dickson voltage multiplier} -600 -970 0 0 0.3 0.3 {}
T {==============================================================================} -600 -940 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 -860 0 0 {name=p1 lab=rf}
C {devices/iopin.sym} -500 -820 0 0 {name=p2 lab=vraw}
C {devices/iopin.sym} -500 -780 0 0 {name=p3 lab=vss}
T {2 stages and the native device: least P_in of the square-law sizing at 4.2 uA into 1.2 V} -600 -730 0 0 0.25 0.25 {}
T {Bulks on vss: body effect lifts vt by 48 to 168 mV and cuts the native reverse leakage; bulks on sources delivered less in simulation} -600 -700 0 0 0.25 0.25 {}
T {Coupling capacitors have their bottom plate (met3, c1) on rf, so its parasitic loads rf rather than the diode nodes} -600 -670 0 0 0.25 0.25 {}
T {Stage 1} 0 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -400 0 0 {name=M1 L=0.9 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 2 0 {name=lM1_t lab=vss}
C {devices/lab_pin.sym} -20 -400 0 0 {name=lM1_g lab=vss}
C {devices/lab_pin.sym} 20 -370 2 0 {name=lM1_u lab=a1}
C {devices/lab_pin.sym} 20 -400 2 0 {name=lM1_b lab=vss}
T {W/L 7/0.9 for the lower diodes M1 and M3: least P_in with a reverse peak within 0.75 of the 3.6 V rating at +10 dBm, longest native bin for least leakage} 60 -410 0 0 0.2 0.2 {}
T {W/L 16/0.9 in two fingers for the upper diodes M2 and M4: their forward drop at +10 dBm sets the pump node peaks against the substrate, held within 0.95 of the rating, with the drain in the middle finger} 60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 -400 0 0 {name=M2 L=0.9 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 2 0 {name=lM2_t lab=a1}
C {devices/lab_pin.sym} 480 -400 0 0 {name=lM2_g lab=a1}
C {devices/lab_pin.sym} 520 -370 2 0 {name=lM2_u lab=v1}
C {devices/lab_pin.sym} 520 -400 2 0 {name=lM2_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=Cc1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 2 0 {name=lCc1_t lab=a1}
C {devices/lab_pin.sym} 0 -70 2 0 {name=lCc1_b lab=rf}
T {22x22: 1 pF, 170 ohm at 915 MHz} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=Cs1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 2 0 {name=lCs1_t lab=v1}
C {devices/lab_pin.sym} 500 -70 2 0 {name=lCs1_b lab=vss}
T {22x22: 1 pF, 5 mV ripple at 4.2 uA} 540 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -100 0 0 {name=cw_a1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 -130 2 0 {name=lcw_a1_p lab=a1}
C {devices/lab_pin.sym} 900 -70 2 0 {name=lcw_a1_m lab=vss}
T {wire estimate} 930 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 -100 0 0 {name=cw_v1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 -130 2 0 {name=lcw_v1_p lab=v1}
C {devices/lab_pin.sym} 1100 -70 2 0 {name=lcw_v1_m lab=vss}
T {wire estimate} 1130 -110 0 0 0.2 0.2 {}
T {Stage 2} 1400 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 -400 0 0 {name=M3 L=0.9 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 2 0 {name=lM3_t lab=v1}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=lM3_g lab=v1}
C {devices/lab_pin.sym} 1420 -370 2 0 {name=lM3_u lab=a2}
C {devices/lab_pin.sym} 1420 -400 2 0 {name=lM3_b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1900 -400 0 0 {name=M4 L=0.9 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -430 2 0 {name=lM4_t lab=a2}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=lM4_g lab=a2}
C {devices/lab_pin.sym} 1920 -370 2 0 {name=lM4_u lab=vraw}
C {devices/lab_pin.sym} 1920 -400 2 0 {name=lM4_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -100 0 0 {name=Cc2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -130 2 0 {name=lCc2_t lab=a2}
C {devices/lab_pin.sym} 1400 -70 2 0 {name=lCc2_b lab=rf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -100 0 0 {name=Cs2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -130 2 0 {name=lCs2_t lab=vraw}
C {devices/lab_pin.sym} 1900 -70 2 0 {name=lCs2_b lab=vss}
C {devices/capa.sym} 2300 -100 0 0 {name=cw_a2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 -130 2 0 {name=lcw_a2_p lab=a2}
C {devices/lab_pin.sym} 2300 -70 2 0 {name=lcw_a2_m lab=vss}
T {wire estimate} 2330 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 200 0 0 {name=cw_rf m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -400 170 2 0 {name=lcw_rf_p lab=rf}
C {devices/lab_pin.sym} -400 230 2 0 {name=lcw_rf_m lab=vss}
T {wire estimate} -370 190 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 200 0 0 {name=cw_vraw m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 170 2 0 {name=lcw_vraw_p lab=vraw}
C {devices/lab_pin.sym} -200 230 2 0 {name=lcw_vraw_m lab=vss}
T {wire estimate} -170 190 0 0 0.2 0.2 {}
