v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -100 -560 0 0 0.3 0.3 {}
T {storage.sch : raw-rail storage capacitor} -100 -530 0 0 0.3 0.3 {}
T {==============================================================================} -100 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -60 -400 0 0 {name=p1 lab=vraw}
C {devices/iopin.sym} -60 0 0 0 {name=p2 lab=vss}
N -60 -400 200 -400 {lab=vraw}
N 200 -400 500 -400 {lab=vraw}
N -60 0 200 0 {lab=vss}
N 200 0 500 0 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=28 spiceprefix=X}
N 200 -400 200 -230 {lab=vraw}
N 200 -170 200 0 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 500 -200 0 0 {name=C2 model=cap_mim_m3_2 W=30 L=30 MF=28 spiceprefix=X}
N 500 -400 500 -230 {lab=vraw}
N 500 -170 500 0 {lab=vss}
T {28 units of 30x30 um: 50 pF} 100 -120 0 0 0.2 0.2 {}
T {met3 plate, bottom on vss} 100 -95 0 0 0.2 0.2 {}
T {28 units stacked above C1: 50 pF} 400 -120 0 0 0.2 0.2 {}
T {met4 plate over the same area} 400 -95 0 0 0.2 0.2 {}
T {About 100 pF beside the die's 20 pF carries the load, the bias and the leaks through a reader's} -100 80 0 0 0.2 0.2 {}
T {2 us low. The multiplier's charge time at RF onset sets the ceiling near 160 pF in all.} -100 105 0 0 0.2 0.2 {}
