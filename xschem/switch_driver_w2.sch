v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -400 0 0 {name=p1 lab=q}
C {ipin.sym} 140 -400 0 0 {name=p2 lab=q_b}
C {iopin.sym} 220 -400 0 0 {name=p3 lab=vrefp}
C {opin.sym} 300 -400 0 0 {name=p4 lab=swp}
C {opin.sym} 380 -400 0 0 {name=p5 lab=swn}
C {iopin.sym} 460 -400 0 0 {name=p6 lab=vdda}
C {iopin.sym} 540 -400 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -200 0 0 {name=l1 lab=q}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=q}
C {lab_pin.sym} 120 -230 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 120 -200 0 1 {name=l4 lab=vdda}
C {lab_pin.sym} 120 -170 0 1 {name=l5 lab=stage1_p}
C {lab_pin.sym} 120 -130 0 1 {name=l6 lab=stage1_p}
C {lab_pin.sym} 120 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -70 0 1 {name=l8 lab=vss}
T {2/1: light load on the cell} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3 L=0.15 W=4.8 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0.0604 nrs=0.0604 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M4 L=0.15 W=4.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0.0604 nrs=0.0604 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=stage1_p}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=stage1_p}
C {lab_pin.sym} 320 -230 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vdda}
C {lab_pin.sym} 320 -170 0 1 {name=l13 lab=stage2_p}
C {lab_pin.sym} 320 -130 0 1 {name=l14 lab=stage2_p}
C {lab_pin.sym} 320 -100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -70 0 1 {name=l16 lab=vss}
T {4.8 x 2 / 4.8: fanout 5} 260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M5 L=0.15 W=3.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -200 0 0 {name=l17 lab=stage2_p}
C {lab_pin.sym} 480 -100 0 0 {name=l18 lab=stage2_p}
C {lab_pin.sym} 520 -230 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 520 -200 0 1 {name=l20 lab=vdda}
C {lab_pin.sym} 520 -170 0 1 {name=l21 lab=gate_p}
C {lab_pin.sym} 520 -130 0 1 {name=l22 lab=gate_p}
C {lab_pin.sym} 520 -100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 -70 0 1 {name=l24 lab=vss}
T {2 x 3.5/1.5: scales with weight} 460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M7 L=0.15 W=3.5 nf=1 mult=14 model=pfet_01v8 spiceprefix=X
ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=14 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -200 0 0 {name=l25 lab=stage2_p}
C {lab_pin.sym} 680 -100 0 0 {name=l26 lab=stage2_p}
C {lab_pin.sym} 720 -230 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 720 -200 0 1 {name=l28 lab=vdda}
C {lab_pin.sym} 720 -170 0 1 {name=l29 lab=dummy_p}
C {lab_pin.sym} 720 -130 0 1 {name=l30 lab=dummy_p}
C {lab_pin.sym} 720 -100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 -70 0 1 {name=l32 lab=vss}
T {dummy 14 x 3.5/1.5: same stage 2 load as w16} 660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M9 L=0.15 W=6.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M10 L=0.15 W=1.63 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=0.4727 as=0.4727 pd=3.84 ps=3.84 nrd=0.1779 nrs=0.1779 sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -200 0 0 {name=l33 lab=gate_p}
C {lab_pin.sym} 880 -100 0 0 {name=l34 lab=gate_p}
C {lab_pin.sym} 920 -230 0 1 {name=l35 lab=vrefp}
C {lab_pin.sym} 920 -200 0 1 {name=l36 lab=vrefp}
C {lab_pin.sym} 920 -170 0 1 {name=l37 lab=swp}
C {lab_pin.sym} 920 -130 0 1 {name=l38 lab=swp}
C {lab_pin.sym} 920 -100 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 -70 0 1 {name=l40 lab=vss}
T {4 x 6.5 / 2 x 1.63: Ron 296 ohm} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 200 0 0 {name=l41 lab=q_b}
C {lab_pin.sym} 80 300 0 0 {name=l42 lab=q_b}
C {lab_pin.sym} 120 170 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 120 200 0 1 {name=l44 lab=vdda}
C {lab_pin.sym} 120 230 0 1 {name=l45 lab=stage1_n}
C {lab_pin.sym} 120 270 0 1 {name=l46 lab=stage1_n}
C {lab_pin.sym} 120 300 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 120 330 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M13 L=0.15 W=4.8 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0.0604 nrs=0.0604 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M14 L=0.15 W=4.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0.0604 nrs=0.0604 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 200 0 0 {name=l49 lab=stage1_n}
C {lab_pin.sym} 280 300 0 0 {name=l50 lab=stage1_n}
C {lab_pin.sym} 320 170 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 320 200 0 1 {name=l52 lab=vdda}
C {lab_pin.sym} 320 230 0 1 {name=l53 lab=stage2_n}
C {lab_pin.sym} 320 270 0 1 {name=l54 lab=stage2_n}
C {lab_pin.sym} 320 300 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 330 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M15 L=0.15 W=3.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 200 0 0 {name=l57 lab=stage2_n}
C {lab_pin.sym} 480 300 0 0 {name=l58 lab=stage2_n}
C {lab_pin.sym} 520 170 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 520 200 0 1 {name=l60 lab=vdda}
C {lab_pin.sym} 520 230 0 1 {name=l61 lab=gate_n}
C {lab_pin.sym} 520 270 0 1 {name=l62 lab=gate_n}
C {lab_pin.sym} 520 300 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 520 330 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M17 L=0.15 W=3.5 nf=1 mult=14 model=pfet_01v8 spiceprefix=X
ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=14 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 200 0 0 {name=l65 lab=stage2_n}
C {lab_pin.sym} 680 300 0 0 {name=l66 lab=stage2_n}
C {lab_pin.sym} 720 170 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 720 200 0 1 {name=l68 lab=vdda}
C {lab_pin.sym} 720 230 0 1 {name=l69 lab=dummy_n}
C {lab_pin.sym} 720 270 0 1 {name=l70 lab=dummy_n}
C {lab_pin.sym} 720 300 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 720 330 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M19 L=0.15 W=6.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M20 L=0.15 W=1.63 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=0.4727 as=0.4727 pd=3.84 ps=3.84 nrd=0.1779 nrs=0.1779 sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 200 0 0 {name=l73 lab=gate_n}
C {lab_pin.sym} 880 300 0 0 {name=l74 lab=gate_n}
C {lab_pin.sym} 920 170 0 1 {name=l75 lab=vrefp}
C {lab_pin.sym} 920 200 0 1 {name=l76 lab=vrefp}
C {lab_pin.sym} 920 230 0 1 {name=l77 lab=swn}
C {lab_pin.sym} 920 270 0 1 {name=l78 lab=swn}
C {lab_pin.sym} 920 300 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 330 0 1 {name=l80 lab=vss}
