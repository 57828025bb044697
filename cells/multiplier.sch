v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} 0 -720 0 0 0.3 0.3 {}
T {multiplier.sch : class-C Dickson voltage multiplier} 0 -690 0 0 0.3 0.3 {}
T {==============================================================================} 0 -660 0 0 0.3 0.3 {}
T {2 stages and the native device: least P_in of the square-law sizing at 4.2 uA into 1.2 V} 0 -610 0 0 0.25 0.25 {}
T {Bulks on vss: body effect lifts vt by 48 to 168 mV and cuts the native reverse leakage; bulks on sources delivered less in simulation} 0 -580 0 0 0.25 0.25 {}
T {Pump capacitors have their bottom plate (met3, c1) on rf, so its parasitic loads rf rather than the diode nodes} 0 -550 0 0 0.25 0.25 {}
T {Stage 1} 150 -440 0 0 0.4 0.4 {}
T {Stage 2} 950 -440 0 0 0.4 0.4 {}
N 0 -300 400 -300 {lab=rf}
N 400 -300 1200 -300 {lab=rf}
N 0 300 100 300 {lab=vss}
N 100 300 200 300 {lab=vss}
N 200 300 600 300 {lab=vss}
N 600 300 800 300 {lab=vss}
N 800 300 1000 300 {lab=vss}
N 1000 300 1400 300 {lab=vss}
N 1400 300 1600 300 {lab=vss}
N 170 20 100 20 {lab=vss}
N 100 20 100 300 {lab=vss}
N 230 20 400 20 {lab=a1}
N 400 20 570 20 {lab=a1}
N 630 20 800 20 {lab=v1}
N 800 20 970 20 {lab=v1}
N 1030 20 1200 20 {lab=a2}
N 1200 20 1370 20 {lab=a2}
N 1430 20 1600 20 {lab=vraw}
N 1600 20 1700 20 {lab=vraw}
N 200 -20 170 -20 {lab=vss}
N 170 -20 170 20 {lab=vss}
N 200 20 200 300 {lab=vss}
N 600 -20 570 -20 {lab=a1}
N 570 -20 570 20 {lab=a1}
N 600 20 600 300 {lab=vss}
N 1000 -20 970 -20 {lab=v1}
N 970 -20 970 20 {lab=v1}
N 1000 20 1000 300 {lab=vss}
N 1400 -20 1370 -20 {lab=a2}
N 1370 -20 1370 20 {lab=a2}
N 1400 20 1400 300 {lab=vss}
N 400 -170 400 20 {lab=a1}
N 400 -300 400 -230 {lab=rf}
N 1200 -170 1200 20 {lab=a2}
N 1200 -300 1200 -230 {lab=rf}
N 800 20 800 120 {lab=v1}
N 800 180 800 300 {lab=vss}
N 1600 20 1600 120 {lab=vraw}
N 1600 180 1600 300 {lab=vss}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=rf}
C {devices/iopin.sym} 1700 20 0 0 {name=p2 lab=vraw}
C {devices/iopin.sym} 0 300 2 0 {name=p3 lab=vss}
C {devices/lab_wire.sym} 360 20 0 0 {name=l1 sig_type=std_logic lab=a1}
C {devices/lab_wire.sym} 760 20 0 0 {name=l2 sig_type=std_logic lab=v1}
C {devices/lab_wire.sym} 1160 20 0 0 {name=l3 sig_type=std_logic lab=a2}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 0 3 1 {name=M1 L=0.9 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 0 3 1 {name=M2 L=0.9 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 0 3 1 {name=M3 L=0.9 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 0 3 1 {name=M4 L=0.9 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 2 0 {name=Cc1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 2 0 {name=Cc2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 150 0 0 {name=Cs1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 150 0 0 {name=Cs2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {W/L 7/0.9 um: least P_in with a reverse peak
within 0.75 of the 3.6 V rating at +10 dBm,
longest native bin for least leakage} 120 340 0 0 0.2 0.2 {}
T {W/L 16/0.9 um in two fingers: their forward drop
at +10 dBm sets the pump node peaks against the
substrate, held within 0.95 of the rating,
with the drain in the middle finger} 520 340 0 0 0.2 0.2 {}
T {W/L 7/0.9 um as M1} 920 340 0 0 0.2 0.2 {}
T {W/L 16/0.9 um as M2} 1320 340 0 0 0.2 0.2 {}
T {22x22: 1 pF,
170 ohm at 915 MHz} 430 -250 0 0 0.2 0.2 {}
T {22x22: 1 pF,
170 ohm at 915 MHz} 1230 -250 0 0 0.2 0.2 {}
T {22x22: 1 pF,
5 mV ripple at 4.2 uA} 830 140 0 0 0.2 0.2 {}
T {22x22: 1 pF,
5 mV ripple at 4.2 uA} 1630 140 0 0 0.2 0.2 {}
