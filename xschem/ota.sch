v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} 120 -400 0 0 {name=p2 lab=inn}
C {opin.sym} 180 -400 0 0 {name=p3 lab=out}
C {iopin.sym} 240 -400 0 0 {name=p4 lab=ibias}
C {iopin.sym} 300 -400 0 0 {name=p5 lab=vdda}
C {iopin.sym} 360 -400 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -260 0 0 {name=M3 L=2 W=5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=mirror}
C {lab_pin.sym} 180 -260 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} 220 -290 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 220 -260 0 1 {name=l4 lab=vdda}
T {lvt, weak inversion: mirror node near 0.9 V at ss, -40 C} 260 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -260 0 0 {name=M4 L=2 W=5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -230 0 1 {name=l5 lab=out}
C {lab_pin.sym} 480 -260 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 520 -290 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 520 -260 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=M1 L=2 W=5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -170 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 180 -140 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 220 -110 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 -140 0 1 {name=l12 lab=vss}
T {W 40 L 2: weak inversion, low Vgs leaves the pass gate its swing} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -140 0 0 {name=M2 L=2 W=5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -170 0 1 {name=l13 lab=out}
C {lab_pin.sym} 480 -140 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 520 -110 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 520 -140 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=M5 L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -50 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 480 -20 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 520 10 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 -20 0 1 {name=l20 lab=vss}
T {1:1 with M6: 10 uA tail} 560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -20 0 0 {name=M6 L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -50 0 1 {name=l21 lab=ibias}
C {lab_pin.sym} 180 -20 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 220 10 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 -20 0 1 {name=l24 lab=vss}
T {W/L 8/2: Vds,sat near 0.1 V} 260 -40 0 0 0.2 0.2 {}
