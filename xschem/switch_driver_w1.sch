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
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 L=0.15 W=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -200 0 0 {name=l1 lab=q}
C {lab_pin.sym} 120 -230 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 120 -200 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 120 -170 0 1 {name=l4 lab=stage1_p}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M2 L=0.15 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -100 0 0 {name=l5 lab=q}
C {lab_pin.sym} 120 -130 0 1 {name=l6 lab=stage1_p}
C {lab_pin.sym} 120 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -70 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=stage1_p}
C {lab_pin.sym} 320 -230 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 320 -200 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 320 -170 0 1 {name=l12 lab=stage2_p}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M4 L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -100 0 0 {name=l13 lab=stage1_p}
C {lab_pin.sym} 320 -130 0 1 {name=l14 lab=stage2_p}
C {lab_pin.sym} 320 -100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -70 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M5 L=0.15 W=1.3 nf=1 mult=15 model=pfet_01v8 spiceprefix=X
ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -200 0 0 {name=l17 lab=stage1_p}
C {lab_pin.sym} 520 -230 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 520 -200 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 520 -170 0 1 {name=l20 lab=dummy_p}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M6 L=0.15 W=0.7 nf=1 mult=15 model=nfet_01v8 spiceprefix=X
ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -100 0 0 {name=l21 lab=stage1_p}
C {lab_pin.sym} 520 -130 0 1 {name=l22 lab=dummy_p}
C {lab_pin.sym} 520 -100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 -70 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M7 L=0.15 W=6.5 nf=1 mult=15 model=pfet_01v8 spiceprefix=X
ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -200 0 0 {name=l25 lab=dummy_p}
C {lab_pin.sym} 720 -230 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 720 -200 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 720 -170 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M8 L=0.15 W=3.25 nf=1 mult=15 model=nfet_01v8 spiceprefix=X
ad=0.9425 as=0.9425 pd=7.08 ps=7.08 nrd=0.0892 nrs=0.0892 sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -100 0 0 {name=l29 lab=dummy_p}
C {lab_pin.sym} 720 -130 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 720 -100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 -70 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M9 L=0.15 W=6.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -200 0 0 {name=l33 lab=stage2_p}
C {lab_pin.sym} 920 -230 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 920 -200 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 920 -170 0 1 {name=l36 lab=gate_p}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M10 L=0.15 W=3.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.9425 as=0.9425 pd=7.08 ps=7.08 nrd=0.0892 nrs=0.0892 sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -100 0 0 {name=l37 lab=stage2_p}
C {lab_pin.sym} 920 -130 0 1 {name=l38 lab=gate_p}
C {lab_pin.sym} 920 -100 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 -70 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M11 L=0.15 W=6.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -200 0 0 {name=l41 lab=gate_p}
C {lab_pin.sym} 1120 -230 0 1 {name=l42 lab=vrefp}
C {lab_pin.sym} 1120 -200 0 1 {name=l43 lab=vrefp}
C {lab_pin.sym} 1120 -170 0 1 {name=l44 lab=swp}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M12 L=0.15 W=3.01 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.8729 as=0.8729 pd=6.6 ps=6.6 nrd=0.0963 nrs=0.0963 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -100 0 0 {name=l45 lab=gate_p}
C {lab_pin.sym} 1120 -130 0 1 {name=l46 lab=swp}
C {lab_pin.sym} 1120 -100 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 -70 0 1 {name=l48 lab=vss}
T {2 x 4/2: fanout 2.5, and
less random skew} 60 -40 0 0 0.2 0.2 {}
T {1 x 1.3/0.7:
one slice a unit} 260 -40 0 0 0.2 0.2 {}
T {15 x 1.3/0.7:
slices of the
missing units, so
stage 1 sees 16} 460 -40 0 0 0.2 0.2 {}
T {15 x 6.5/3.25:
gates of the
missing stage 3} 660 -40 0 0 0.2 0.2 {}
T {1 x 6.5/3.25:
fanout 3, gate
edge under 65 ps} 860 -40 0 0 0.2 0.2 {}
T {4 x 6.5 / 1 x 3.01:
pfet 4.5 % of a unit
at ss, -40 C, low res,
nfet centred over
the corners} 1060 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=M13 L=0.15 W=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 200 0 0 {name=l49 lab=q_b}
C {lab_pin.sym} 120 170 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 120 200 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 120 230 0 1 {name=l52 lab=stage1_n}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M14 L=0.15 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 300 0 0 {name=l53 lab=q_b}
C {lab_pin.sym} 120 270 0 1 {name=l54 lab=stage1_n}
C {lab_pin.sym} 120 300 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 120 330 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M15 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 200 0 0 {name=l57 lab=stage1_n}
C {lab_pin.sym} 320 170 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 320 200 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 320 230 0 1 {name=l60 lab=stage2_n}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M16 L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 300 0 0 {name=l61 lab=stage1_n}
C {lab_pin.sym} 320 270 0 1 {name=l62 lab=stage2_n}
C {lab_pin.sym} 320 300 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 330 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M17 L=0.15 W=1.3 nf=1 mult=15 model=pfet_01v8 spiceprefix=X
ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 200 0 0 {name=l65 lab=stage1_n}
C {lab_pin.sym} 520 170 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 520 200 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 520 230 0 1 {name=l68 lab=dummy_n}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M18 L=0.15 W=0.7 nf=1 mult=15 model=nfet_01v8 spiceprefix=X
ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 300 0 0 {name=l69 lab=stage1_n}
C {lab_pin.sym} 520 270 0 1 {name=l70 lab=dummy_n}
C {lab_pin.sym} 520 300 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 520 330 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M19 L=0.15 W=6.5 nf=1 mult=15 model=pfet_01v8 spiceprefix=X
ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 200 0 0 {name=l73 lab=dummy_n}
C {lab_pin.sym} 720 170 0 1 {name=l74 lab=vdda}
C {lab_pin.sym} 720 200 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 720 230 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M20 L=0.15 W=3.25 nf=1 mult=15 model=nfet_01v8 spiceprefix=X
ad=0.9425 as=0.9425 pd=7.08 ps=7.08 nrd=0.0892 nrs=0.0892 sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 300 0 0 {name=l77 lab=dummy_n}
C {lab_pin.sym} 720 270 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 720 330 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M21 L=0.15 W=6.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 200 0 0 {name=l81 lab=stage2_n}
C {lab_pin.sym} 920 170 0 1 {name=l82 lab=vdda}
C {lab_pin.sym} 920 200 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 920 230 0 1 {name=l84 lab=gate_n}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M22 L=0.15 W=3.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.9425 as=0.9425 pd=7.08 ps=7.08 nrd=0.0892 nrs=0.0892 sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 300 0 0 {name=l85 lab=stage2_n}
C {lab_pin.sym} 920 270 0 1 {name=l86 lab=gate_n}
C {lab_pin.sym} 920 300 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 920 330 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=M23 L=0.15 W=6.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 200 0 0 {name=l89 lab=gate_n}
C {lab_pin.sym} 1120 170 0 1 {name=l90 lab=vrefp}
C {lab_pin.sym} 1120 200 0 1 {name=l91 lab=vrefp}
C {lab_pin.sym} 1120 230 0 1 {name=l92 lab=swn}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M24 L=0.15 W=3.01 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.8729 as=0.8729 pd=6.6 ps=6.6 nrd=0.0963 nrs=0.0963 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 300 0 0 {name=l93 lab=gate_n}
C {lab_pin.sym} 1120 270 0 1 {name=l94 lab=swn}
C {lab_pin.sym} 1120 300 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1120 330 0 1 {name=l96 lab=vss}
T {q_b to swn: the same sizes as q to swp} 60 360 0 0 0.2 0.2 {}
