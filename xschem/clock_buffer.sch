v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -100 0 0 {name=p1 lab=clk_in}
C {opin.sym} 220 -100 0 0 {name=p2 lab=clk}
C {opin.sym} 340 -100 0 0 {name=p3 lab=clk_b}
C {opin.sym} 460 -100 0 0 {name=p4 lab=clk_latch}
C {opin.sym} 580 -100 0 0 {name=p5 lab=clk_latch_b}
C {opin.sym} 700 -100 0 0 {name=p6 lab=clk_dig}
C {iopin.sym} 820 -100 0 0 {name=p7 lab=vddd}
C {iopin.sym} 940 -100 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MI0p L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -270 0 1 {name=l1 lab=n1}
C {lab_pin.sym} 320 -330 0 1 {name=l2 lab=vddd}
C {lab_pin.sym} 320 -300 0 1 {name=l3 lab=vddd}
C {lab_pin.sym} 280 -300 0 0 {name=l4 lab=clk_in}
T {W 2/5: light load on the 50 ohm source} 360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MI0n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -270 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 720 -330 0 1 {name=l6 lab=n1}
C {lab_pin.sym} 720 -300 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 -300 0 0 {name=l8 lab=clk_in}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MT1p L=0.15 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -270 0 1 {name=l9 lab=t1}
C {lab_pin.sym} 1120 -330 0 1 {name=l10 lab=vddd}
C {lab_pin.sym} 1120 -300 0 1 {name=l11 lab=vddd}
C {lab_pin.sym} 1080 -300 0 0 {name=l12 lab=n1}
T {W 2/3.5: delay matched to the pass gate MB1} 1160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MT1n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -270 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1520 -330 0 1 {name=l14 lab=t1}
C {lab_pin.sym} 1520 -300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1480 -300 0 0 {name=l16 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -300 0 0 {name=MB1n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -270 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 1920 -330 0 1 {name=l18 lab=x}
C {lab_pin.sym} 1920 -300 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1880 -300 0 0 {name=l20 lab=vddd}
T {W 3/10: always-on pass gate in place of an inversion} 1960 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=MB1p L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -270 0 1 {name=l21 lab=x}
C {lab_pin.sym} 2320 -330 0 1 {name=l22 lab=n1}
C {lab_pin.sym} 2320 -300 0 1 {name=l23 lab=vddd}
C {lab_pin.sym} 2280 -300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MT2p L=0.15 W=9.85 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.8565 as=2.8565 pd=20.28 ps=20.28 nrd=0.0294 nrs=0.0294 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -470 0 1 {name=l25 lab=t2}
C {lab_pin.sym} 320 -530 0 1 {name=l26 lab=vddd}
C {lab_pin.sym} 320 -500 0 1 {name=l27 lab=vddd}
C {lab_pin.sym} 280 -500 0 0 {name=l28 lab=t1}
T {W 3/9.85: kept weak, see MX1} 360 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=MT2n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -470 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 720 -530 0 1 {name=l30 lab=t2}
C {lab_pin.sym} 720 -500 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 680 -500 0 0 {name=l32 lab=t1}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=MB2p L=0.15 W=9.85 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.8565 as=2.8565 pd=20.28 ps=20.28 nrd=0.0294 nrs=0.0294 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -470 0 1 {name=l33 lab=y}
C {lab_pin.sym} 1120 -530 0 1 {name=l34 lab=vddd}
C {lab_pin.sym} 1120 -500 0 1 {name=l35 lab=vddd}
C {lab_pin.sym} 1080 -500 0 0 {name=l36 lab=x}
T {W 3/9.85: as MT2} 1160 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=MB2n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -470 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1520 -530 0 1 {name=l38 lab=y}
C {lab_pin.sym} 1520 -500 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1480 -500 0 0 {name=l40 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -500 0 0 {name=MX1p L=0.15 W=13.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.944 as=3.944 pd=27.78 ps=27.78 nrd=0.0213 nrs=0.0213 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -470 0 1 {name=l41 lab=y}
C {lab_pin.sym} 1920 -530 0 1 {name=l42 lab=vddd}
C {lab_pin.sym} 1920 -500 0 1 {name=l43 lab=vddd}
C {lab_pin.sym} 1880 -500 0 0 {name=l44 lab=t2}
T {W 5/13.6: pair stronger than MT2 and MB2, so t2 and y flip together} 1960 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -500 0 0 {name=MX1n L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -470 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2320 -530 0 1 {name=l46 lab=y}
C {lab_pin.sym} 2320 -500 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2280 -500 0 0 {name=l48 lab=t2}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MX2p L=0.15 W=13.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.944 as=3.944 pd=27.78 ps=27.78 nrd=0.0213 nrs=0.0213 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -670 0 1 {name=l49 lab=t2}
C {lab_pin.sym} 320 -730 0 1 {name=l50 lab=vddd}
C {lab_pin.sym} 320 -700 0 1 {name=l51 lab=vddd}
C {lab_pin.sym} 280 -700 0 0 {name=l52 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 700 -700 0 0 {name=MX2n L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -670 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 720 -730 0 1 {name=l54 lab=t2}
C {lab_pin.sym} 720 -700 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 680 -700 0 0 {name=l56 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -700 0 0 {name=MT3p L=0.15 W=14.25 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad=4.1325 as=4.1325 pd=29.08 ps=29.08 nrd=0.0204 nrs=0.0204 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -670 0 1 {name=l57 lab=clk}
C {lab_pin.sym} 1120 -730 0 1 {name=l58 lab=vddd}
C {lab_pin.sym} 1120 -700 0 1 {name=l59 lab=vddd}
C {lab_pin.sym} 1080 -700 0 0 {name=l60 lab=t2}
T {W 30/85.5: selector tree in about 70 ps, p/n set for clk to clk_b skew} 1160 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -700 0 0 {name=MT3n L=0.15 W=5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -670 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1520 -730 0 1 {name=l62 lab=clk}
C {lab_pin.sym} 1520 -700 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1480 -700 0 0 {name=l64 lab=t2}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -700 0 0 {name=MB3p L=0.15 W=14.25 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad=4.1325 as=4.1325 pd=29.08 ps=29.08 nrd=0.0204 nrs=0.0204 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -670 0 1 {name=l65 lab=clk_b}
C {lab_pin.sym} 1920 -730 0 1 {name=l66 lab=vddd}
C {lab_pin.sym} 1920 -700 0 1 {name=l67 lab=vddd}
C {lab_pin.sym} 1880 -700 0 0 {name=l68 lab=y}
T {W 30/85.5: as MT3} 1960 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -700 0 0 {name=MB3n L=0.15 W=5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -670 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2320 -730 0 1 {name=l70 lab=clk_b}
C {lab_pin.sym} 2320 -700 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2280 -700 0 0 {name=l72 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=ML1p L=0.15 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -870 0 1 {name=l73 lab=l1}
C {lab_pin.sym} 320 -930 0 1 {name=l74 lab=vddd}
C {lab_pin.sym} 320 -900 0 1 {name=l75 lab=vddd}
C {lab_pin.sym} 280 -900 0 0 {name=l76 lab=clk}
T {W 3/7: first of two gate delays behind clk} 360 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -900 0 0 {name=ML1n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -870 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 720 -930 0 1 {name=l78 lab=l1}
C {lab_pin.sym} 720 -900 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 680 -900 0 0 {name=l80 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -900 0 0 {name=ML2p L=0.15 W=9 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -870 0 1 {name=l81 lab=clk_latch}
C {lab_pin.sym} 1120 -930 0 1 {name=l82 lab=vddd}
C {lab_pin.sym} 1120 -900 0 1 {name=l83 lab=vddd}
C {lab_pin.sym} 1080 -900 0 0 {name=l84 lab=l1}
T {W 16/36: latch tree} 1160 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -900 0 0 {name=ML2n L=0.15 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -870 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1520 -930 0 1 {name=l86 lab=clk_latch}
C {lab_pin.sym} 1520 -900 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1480 -900 0 0 {name=l88 lab=l1}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -900 0 0 {name=ML3p L=0.15 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -870 0 1 {name=l89 lab=l1b}
C {lab_pin.sym} 1920 -930 0 1 {name=l90 lab=vddd}
C {lab_pin.sym} 1920 -900 0 1 {name=l91 lab=vddd}
C {lab_pin.sym} 1880 -900 0 0 {name=l92 lab=clk_b}
T {W 3/7: as ML1} 1960 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -900 0 0 {name=ML3n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -870 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2320 -930 0 1 {name=l94 lab=l1b}
C {lab_pin.sym} 2320 -900 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2280 -900 0 0 {name=l96 lab=clk_b}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1100 0 0 {name=ML4p L=0.15 W=9 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -1070 0 1 {name=l97 lab=clk_latch_b}
C {lab_pin.sym} 320 -1130 0 1 {name=l98 lab=vddd}
C {lab_pin.sym} 320 -1100 0 1 {name=l99 lab=vddd}
C {lab_pin.sym} 280 -1100 0 0 {name=l100 lab=l1b}
T {W 16/36: latch tree} 360 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1100 0 0 {name=ML4n L=0.15 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -1070 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 720 -1130 0 1 {name=l102 lab=clk_latch_b}
C {lab_pin.sym} 720 -1100 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 680 -1100 0 0 {name=l104 lab=l1b}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1100 0 0 {name=MD1p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -1070 0 1 {name=l105 lab=dig1}
C {lab_pin.sym} 1120 -1130 0 1 {name=l106 lab=vddd}
C {lab_pin.sym} 1120 -1100 0 1 {name=l107 lab=vddd}
C {lab_pin.sym} 1080 -1100 0 0 {name=l108 lab=t2}
T {W 2/6: clk_dig three stages after t2, 50 to 100 ps behind clk} 1160 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1100 0 0 {name=MD1n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -1070 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1520 -1130 0 1 {name=l110 lab=dig1}
C {lab_pin.sym} 1520 -1100 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1480 -1100 0 0 {name=l112 lab=t2}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1100 0 0 {name=MD2p L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -1070 0 1 {name=l113 lab=dig2}
C {lab_pin.sym} 1920 -1130 0 1 {name=l114 lab=vddd}
C {lab_pin.sym} 1920 -1100 0 1 {name=l115 lab=vddd}
C {lab_pin.sym} 1880 -1100 0 0 {name=l116 lab=dig1}
T {W 4/12} 1960 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -1100 0 0 {name=MD2n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -1070 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2320 -1130 0 1 {name=l118 lab=dig2}
C {lab_pin.sym} 2320 -1100 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2280 -1100 0 0 {name=l120 lab=dig1}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1300 0 0 {name=MD3p L=0.15 W=18 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0.0161 nrs=0.0161 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -1270 0 1 {name=l121 lab=clk_dig}
C {lab_pin.sym} 320 -1330 0 1 {name=l122 lab=vddd}
C {lab_pin.sym} 320 -1300 0 1 {name=l123 lab=vddd}
C {lab_pin.sym} 280 -1300 0 0 {name=l124 lab=dig2}
T {W 12/36: decoder clock pins and wire} 360 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1300 0 0 {name=MD3n L=0.15 W=6 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -1270 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 720 -1330 0 1 {name=l126 lab=clk_dig}
C {lab_pin.sym} 720 -1300 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 680 -1300 0 0 {name=l128 lab=dig2}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1300 0 0 {name=MD4p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -1270 0 1 {name=l129 lab=dummy}
C {lab_pin.sym} 1120 -1330 0 1 {name=l130 lab=vddd}
C {lab_pin.sym} 1120 -1300 0 1 {name=l131 lab=vddd}
C {lab_pin.sym} 1080 -1300 0 0 {name=l132 lab=y}
T {dummy: the same load on y as MD1 puts on t2} 1160 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1300 0 0 {name=MD4n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -1270 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1520 -1330 0 1 {name=l134 lab=dummy}
C {lab_pin.sym} 1520 -1300 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1480 -1300 0 0 {name=l136 lab=y}
