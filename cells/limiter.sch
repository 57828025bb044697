v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -100 -1160 0 0 0.3 0.3 {}
T {limiter.sch : raw-rail shunt limiter, bias-free} -100 -1130 0 0 0.3 0.3 {}
T {==============================================================================} -100 -1100 0 0 0.3 0.3 {}
C {devices/iopin.sym} -60 -800 0 0 {name=p1 lab=vraw}
C {devices/iopin.sym} -60 0 0 0 {name=p2 lab=vss}
N -60 -800 220 -800 {lab=vraw}
N 220 -800 520 -800 {lab=vraw}
N 520 -800 820 -800 {lab=vraw}
N 820 -800 1220 -800 {lab=vraw}
N 1220 -800 1400 -800 {lab=vraw}
N -60 0 220 0 {lab=vss}
N 220 0 520 0 {lab=vss}
N 520 0 650 0 {lab=vss}
N 650 0 820 0 {lab=vss}
N 820 0 1020 0 {lab=vss}
N 1020 0 1220 0 {lab=vss}
N 1220 0 1400 0 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -650 0 0 {name=MD L=12 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
N 220 -800 220 -680 {lab=vraw}
N 220 -650 240 -650 {lab=vraw}
C {devices/lab_pin.sym} 240 -650 2 0 {name=lMD_b lab=vraw}
N 220 -620 220 -540 {lab=s}
N 180 -650 160 -650 {lab=s}
N 160 -650 160 -540 {lab=s}
N 160 -540 220 -540 {lab=s}
N 220 -540 220 -480 {lab=s}
C {sky130_fd_pr/res_high_po.sym} 220 -450 0 0 {name=RS W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
N 220 -420 220 0 {lab=vss}
N 200 -450 180 -450 {lab=vss}
C {devices/lab_pin.sym} 180 -450 0 0 {name=lRS_b lab=vss}
N 220 -540 440 -540 {lab=s}
N 440 -540 440 -650 {lab=s}
N 440 -650 480 -650 {lab=s}
N 440 -540 440 -350 {lab=s}
N 440 -350 480 -350 {lab=s}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -650 0 0 {name=MP1 L=6 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
N 520 -800 520 -680 {lab=vraw}
N 520 -650 540 -650 {lab=vraw}
C {devices/lab_pin.sym} 540 -650 2 0 {name=lMP1_b lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 500 -350 0 0 {name=MN1 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 520 -320 520 0 {lab=vss}
N 520 -350 540 -350 {lab=vss}
C {devices/lab_pin.sym} 540 -350 2 0 {name=lMN1_b lab=vss}
N 520 -620 520 -500 {lab=a}
N 520 -500 520 -380 {lab=a}
N 520 -500 650 -500 {lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -250 0 0 {name=CA model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
N 650 -500 650 -430 {lab=a}
C {sky130_fd_pr/res_high_po.sym} 650 -400 0 0 {name=RZ W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
N 630 -400 610 -400 {lab=vss}
C {devices/lab_pin.sym} 610 -400 0 0 {name=lRZ_b lab=vss}
N 650 -370 650 -280 {lab=z}
C {devices/lab_wire.sym} 650 -330 0 0 {name=l_z sig_type=std_logic lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -620 0 0 {name=CV model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -650 0 0 {name=lCV_t lab=s}
C {devices/lab_pin.sym} 340 -590 0 0 {name=lCV_b lab=vraw}
C {devices/lab_pin.sym} 650 -220 0 0 {name=lCA_b lab=vraw}
N 650 -500 740 -500 {lab=a}
N 740 -500 740 -650 {lab=a}
N 740 -650 780 -650 {lab=a}
N 740 -500 740 -350 {lab=a}
N 740 -350 780 -350 {lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 800 -650 0 0 {name=MP2 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 820 -800 820 -680 {lab=vraw}
N 820 -650 840 -650 {lab=vraw}
C {devices/lab_pin.sym} 840 -650 2 0 {name=lMP2_b lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 800 -350 0 0 {name=MN2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 820 -320 820 0 {lab=vss}
N 820 -350 840 -350 {lab=vss}
C {devices/lab_pin.sym} 840 -350 2 0 {name=lMN2_b lab=vss}
N 820 -620 820 -500 {lab=g}
N 820 -500 820 -380 {lab=g}
N 820 -500 960 -500 {lab=g}
N 960 -500 1020 -500 {lab=g}
N 960 -500 960 -350 {lab=g}
N 960 -350 980 -350 {lab=g}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -350 0 0 {name=MG L=0.15 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 1020 -500 1020 -380 {lab=g}
N 1020 -320 1020 0 {lab=vss}
N 1020 -350 1040 -350 {lab=vss}
C {devices/lab_pin.sym} 1040 -350 2 0 {name=lMG_b lab=vss}
N 1020 -500 1160 -500 {lab=g}
N 1160 -500 1160 -350 {lab=g}
N 1160 -350 1180 -350 {lab=g}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -350 0 0 {name=MSH L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 1220 -800 1220 -380 {lab=vraw}
N 1220 -320 1220 0 {lab=vss}
N 1220 -350 1240 -350 {lab=vss}
C {devices/lab_pin.sym} 1240 -350 2 0 {name=lMSH_b lab=vss}
C {devices/lab_wire.sym} 440 -540 0 0 {name=l_s sig_type=std_logic lab=s}
C {devices/lab_wire.sym} 740 -500 0 0 {name=l_a sig_type=std_logic lab=a}
C {devices/lab_wire.sym} 1160 -500 0 0 {name=l_g sig_type=std_logic lab=g}
T {W/L 0.42/12 LVT diode, about 0.3 uA at the knee} 60 -760 0 0 0.2 0.2 {}
T {0.35/2000, 1.9 Mohm pull-down} 60 -400 0 0 0.2 0.2 {}
T {sense s} 240 -570 0 0 0.2 0.2 {}
T {0.42/6, mirrors twice the sense current} 400 -760 0 0 0.2 0.2 {}
T {3/1, trips the first inverter} 400 -290 0 0 0.2 0.2 {}
T {40x40 MIM, 3.2 pF to vraw, holds vraw - a below the zero} 600 -170 0 0 0.2 0.2 {}
T {0.35/120, 110 kohm, zero of CA below the crossover} 680 -420 0 0 0.2 0.2 {}
T {20x20 MIM, 0.8 pF, s follows a fast vraw rise} 250 -720 0 0 0.2 0.2 {}
T {16/0.5 in 4 fingers, sets 15 mA at a forced 1.95 V} 700 -760 0 0 0.2 0.2 {}
T {1/0.5, holds g low below the knee} 700 -290 0 0 0.2 0.2 {}
T {3.5/0.15 diode load, mirror of 1 to 14} 930 -290 0 0 0.2 0.2 {}
T {50/0.15 in 10 fingers} 1160 -290 0 0 0.2 0.2 {}
T {shunt, 2.5 mA at g near 0.9 V (ss_cold)} 1160 -265 0 0 0.2 0.2 {}
T {One LVT diode is the only stack that fits the window. The knee is the diode's drop plus the first} -100 100 0 0 0.2 0.2 {}
T {inverter's trip on s, so it carries both thresholds (1.36 V at 1 uA at ff_hot, 1.82 V at 1 mA at ss_cold).} -100 130 0 0 0.2 0.2 {}
T {A second equal diode moved the clamp to 2.19 V (ff_hot, 1 uA) and 3.26 V (ss_cold, 1 mA).} -100 160 0 0 0.2 0.2 {}
T {MG makes the shunt a mirror of the second inverter, so its gain stays low and the gate pole lies above} -100 190 0 0 0.2 0.2 {}
T {the crossover. On the 120 pF storage the loop through a would cross as two integrators, so RZ puts a} -100 220 0 0 0.2 0.2 {}
T {zero under CA and the storage stays the dominant pole (1 pF alone left 18 deg at 10 uA). CV lifts s with} -100 250 0 0 0.2 0.2 {}
T {vraw after a reader's low, so MN1 pulls a down within nanoseconds of the rail passing the knee.} -100 280 0 0 0.2 0.2 {}
T {MN1 at 3/1 with MD and MP1 at 12 and 6 um long keeps the trip of 1.5/1 with 8 and 4 um, doubles the pull} -100 310 0 0 0.2 0.2 {}
T {on a and lifts the floor at ff_hot by 55 mV.} -100 340 0 0 0.2 0.2 {}
T {CA returns to vraw, not vss: from RF onset a starts at 0 V, and with CA to vss it lagged vraw, so MP2} -100 370 0 0 0.2 0.2 {}
T {held the shunt on at 37 to 46 uA below the knee and vraw stalled near 0.9 V. Tied to vraw, a rises with} -100 400 0 0 0.2 0.2 {}
T {vraw and the shunt stays below 4 uA at onset; the direct path through the held gate goes, so RZ is} -100 430 0 0 0.2 0.2 {}
T {three times longer to keep the zero under the crossover (54 to 60 deg at 10 uA).} -100 460 0 0 0.2 0.2 {}
