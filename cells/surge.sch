v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -100 -1160 0 0 0.3 0.3 {}
T {surge.sch : slope-triggered shunt on the raw rail} -100 -1130 0 0 0.3 0.3 {}
T {==============================================================================} -100 -1100 0 0 0.3 0.3 {}
C {devices/iopin.sym} -60 -900 0 0 {name=p1 lab=vraw}
C {devices/iopin.sym} -60 100 0 0 {name=p2 lab=vss}
T {Bias} 0 -1000 0 0 0.4 0.4 {}
T {Trigger} 500 -1000 0 0 0.4 0.4 {}
T {Hold} 1000 -1000 0 0 0.4 0.4 {}
T {Shunt} 1500 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -800 0 0 {name=MNB L=0.9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 2 0 {name=l2 lab=vraw}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l3 lab=bias}
C {devices/lab_pin.sym} 20 -770 2 0 {name=l4 lab=bias_source}
C {devices/lab_pin.sym} 20 -800 2 0 {name=l5 lab=vss}
T {0.42/0.9 native, tens of pA (ss_cold) to 50 nA (ff_hot)} -40 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -800 0 0 {name=RB W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -830 2 0 {name=l6 lab=bias_source}
C {devices/lab_pin.sym} 200 -770 2 0 {name=l7 lab=bias}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l8 lab=vss}
T {0.35/2000, sets the native's Vgs below zero} 160 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MB L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 2 0 {name=l9 lab=bias}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l10 lab=bias}
C {devices/lab_pin.sym} 20 -470 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -500 2 0 {name=l12 lab=vss}
T {1/1 diode, puts bias just under threshold} -40 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -500 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -530 2 0 {name=l13 lab=bias}
C {devices/lab_pin.sym} 200 -470 2 0 {name=l14 lab=vss}
T {30x30 MIM, holds bias through an event} 160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -800 0 0 {name=CT model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -830 2 0 {name=l15 lab=vraw}
C {devices/lab_pin.sym} 500 -770 2 0 {name=l16 lab=trigger}
T {10x10 MIM, couples the rail's rise} 460 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -800 0 0 {name=RT W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -830 2 0 {name=l17 lab=trigger}
C {devices/lab_pin.sym} 700 -770 2 0 {name=l18 lab=bias}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l19 lab=vss}
T {0.35/150, RC near 30 ns} 660 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -500 0 0 {name=MT L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -530 2 0 {name=l20 lab=detect}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l21 lab=trigger}
C {devices/lab_pin.sym} 520 -470 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 520 -500 2 0 {name=l23 lab=vss}
T {1/1, copies the bias diode} 460 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -500 0 0 {name=RU W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -530 2 0 {name=l24 lab=vraw}
C {devices/lab_pin.sym} 700 -470 2 0 {name=l25 lab=detect}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l26 lab=vss}
T {0.35/2000, trips near 1 uA} 660 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MPF L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 2 0 {name=l27 lab=vraw}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l28 lab=detect}
C {devices/lab_pin.sym} 520 -170 2 0 {name=l29 lab=fire}
C {devices/lab_pin.sym} 520 -200 2 0 {name=l30 lab=vraw}
T {1/0.5, L 0.5 to cut its leak} 460 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNF L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 2 0 {name=l31 lab=fire}
C {devices/lab_pin.sym} 480 0 0 0 {name=l32 lab=detect}
C {devices/lab_pin.sym} 520 30 2 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 520 0 2 0 {name=l34 lab=vss}
T {0.5/0.5} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MH L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 2 0 {name=l35 lab=hold}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l36 lab=fire}
C {devices/lab_pin.sym} 1020 -470 2 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1020 -500 2 0 {name=l38 lab=vss}
T {2/0.15, empties the hold node in ns} 960 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -800 0 0 {name=RH W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -830 2 0 {name=l39 lab=vraw}
C {devices/lab_pin.sym} 1200 -770 2 0 {name=l40 lab=hold}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l41 lab=vss}
T {0.35/2000, about 1.9 Mohm} 1160 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -500 0 0 {name=CH model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -530 2 0 {name=l42 lab=hold}
C {devices/lab_pin.sym} 1200 -470 2 0 {name=l43 lab=vss}
T {14x14 MIM, hold of some 0.3 us} 1160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -800 0 0 {name=MPG L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -830 2 0 {name=l44 lab=vraw}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l45 lab=hold}
C {devices/lab_pin.sym} 1520 -770 2 0 {name=l46 lab=gate}
C {devices/lab_pin.sym} 1520 -800 2 0 {name=l47 lab=vraw}
T {4/0.5, drives the shunt gate} 1460 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=MNG L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 2 0 {name=l48 lab=gate}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l49 lab=hold}
C {devices/lab_pin.sym} 1520 -470 2 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1520 -500 2 0 {name=l51 lab=vss}
T {1/0.5, holds the gate low} 1460 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=MSH L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -530 2 0 {name=l52 lab=vraw}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l53 lab=gate}
C {devices/lab_pin.sym} 1820 -470 2 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1820 -500 2 0 {name=l55 lab=vss}
T {12/0.15 in 2 fingers, 5 mA near 1.7 V} 1760 -450 0 0 0.2 0.2 {}
T {The native's degenerated current puts the bias node just below the detector's threshold, so a rise} -100 200 0 0 0.2 0.2 {}
T {of about 0.15 V coupled through CT trips it. The 2 V/us ramp of the regulator's bench must not fire it} -100 230 0 0 0.2 0.2 {}
T {at ff_hot, where the bias current is highest, and that bounds RT. RH and CH keep the shunt on for} -100 260 0 0 0.2 0.2 {}
T {some 0.3 us after the rise, and with its gate at vraw the shunt's current falls with the rail.} -100 290 0 0 0.2 0.2 {}
