v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -400 0 0 {name=p1 lab=vref_in}
C {ipin.sym} 120 -400 0 0 {name=p2 lab=fb}
C {iopin.sym} 180 -400 0 0 {name=p3 lab=vrefp}
C {iopin.sym} 240 -400 0 0 {name=p4 lab=ibias}
C {iopin.sym} 300 -400 0 0 {name=p5 lab=vdda}
C {iopin.sym} 360 -400 0 0 {name=p6 lab=vss}
C {ota.sym} 200 -200 0 0 {name=x1}
C {lab_pin.sym} 120 -220 0 0 {name=l1 lab=fb}
C {lab_pin.sym} 120 -200 0 0 {name=l2 lab=vref_in}
C {lab_pin.sym} 120 -180 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 280 -200 0 1 {name=l4 lab=gate}
C {lab_pin.sym} 200 -260 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 200 -140 0 1 {name=l6 lab=vss}
T {fb on inp: vrefp up raises the pass gate} 120 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M1 L=0.35 W=10 nf=1 mult=400 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -170 0 1 {name=l7 lab=vrefp}
C {lab_pin.sym} 480 -200 0 0 {name=l8 lab=gate}
C {lab_pin.sym} 520 -230 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 520 -200 0 1 {name=l10 lab=vdda}
T {W 4000: 25.6 mA at Vsd 0.42 V, ss, -40 C, gate at 0.81 V} 560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=9 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=l11 lab=gate}
C {lab_pin.sym} 800 -170 0 1 {name=l12 lab=vrefp}
T {9 x 30 x 30, 16.4 pF: UGF gm1 / Cc near 0.9 MHz} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R1
W=5.73
L=56
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=vrefp}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=vss}
T {8 x 3.2 kohm: 3 mA holds the light-load output pole near 2.5 MHz} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -200 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=576 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 1 {name=l16 lab=vrefp}
C {lab_pin.sym} 1100 -170 0 1 {name=l17 lab=vss}
T {24 x 24 units of 30 um: 1.85 nF with C3 at cap low, the largest unit Magic draws} 1160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1100 0 0 0 {name=C3 model=cap_mim_m3_2 W=30 L=30 MF=576 spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l18 lab=vrefp}
C {lab_pin.sym} 1100 -30 0 1 {name=l19 lab=vss}
T {stacked on C2, shared m4 plate on vrefp} 1160 -20 0 0 0.2 0.2 {}
