v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -100 0 0 {name=p1 lab=d}
C {ipin.sym} 220 -100 0 0 {name=p2 lab=mode}
C {ipin.sym} 340 -100 0 0 {name=p3 lab=clk}
C {ipin.sym} 460 -100 0 0 {name=p4 lab=clk_b}
C {ipin.sym} 580 -100 0 0 {name=p5 lab=clk_latch}
C {ipin.sym} 700 -100 0 0 {name=p6 lab=clk_latch_b}
C {opin.sym} 820 -100 0 0 {name=p7 lab=q}
C {opin.sym} 940 -100 0 0 {name=p8 lab=q_b}
C {iopin.sym} 1060 -100 0 0 {name=p9 lab=vddd}
C {iopin.sym} 1180 -100 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MM0p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -270 0 1 {name=l1 lab=mode_b}
C {lab_pin.sym} 320 -330 0 1 {name=l2 lab=vddd}
C {lab_pin.sym} 320 -300 0 1 {name=l3 lab=vddd}
C {lab_pin.sym} 280 -300 0 0 {name=l4 lab=mode}
T {minimum: static mode} 360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MM0n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -330 0 1 {name=l5 lab=mode_b}
C {lab_pin.sym} 720 -270 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 -300 0 0 {name=l8 lab=mode}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MA0n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -330 0 1 {name=l9 lab=sa}
C {lab_pin.sym} 1120 -270 0 1 {name=l10 lab=d}
C {lab_pin.sym} 1120 -300 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1080 -300 0 0 {name=l12 lab=clk_latch_b}
T {minimum: latch A, open while clk_latch is low} 1160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MA0p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -270 0 1 {name=l13 lab=sa}
C {lab_pin.sym} 1520 -330 0 1 {name=l14 lab=d}
C {lab_pin.sym} 1520 -300 0 1 {name=l15 lab=vddd}
C {lab_pin.sym} 1480 -300 0 0 {name=l16 lab=clk_latch}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MA1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -270 0 1 {name=l17 lab=ta}
C {lab_pin.sym} 1920 -330 0 1 {name=l18 lab=vddd}
C {lab_pin.sym} 1920 -300 0 1 {name=l19 lab=vddd}
C {lab_pin.sym} 1880 -300 0 0 {name=l20 lab=sa}
T {minimum} 1960 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=MA1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -330 0 1 {name=l21 lab=ta}
C {lab_pin.sym} 2320 -270 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2320 -300 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2280 -300 0 0 {name=l24 lab=sa}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MA2p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -470 0 1 {name=l25 lab=fa}
C {lab_pin.sym} 320 -530 0 1 {name=l26 lab=vddd}
C {lab_pin.sym} 320 -500 0 1 {name=l27 lab=vddd}
C {lab_pin.sym} 280 -500 0 0 {name=l28 lab=ta}
T {weak keeper} 360 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=MA2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -530 0 1 {name=l29 lab=fa}
C {lab_pin.sym} 720 -470 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 720 -500 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 680 -500 0 0 {name=l32 lab=ta}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=MA3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -530 0 1 {name=l33 lab=sa}
C {lab_pin.sym} 1120 -470 0 1 {name=l34 lab=fa}
C {lab_pin.sym} 1120 -500 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1080 -500 0 0 {name=l36 lab=clk_latch}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=MA3p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -470 0 1 {name=l37 lab=sa}
C {lab_pin.sym} 1520 -530 0 1 {name=l38 lab=fa}
C {lab_pin.sym} 1520 -500 0 1 {name=l39 lab=vddd}
C {lab_pin.sym} 1480 -500 0 0 {name=l40 lab=clk_latch_b}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -500 0 0 {name=MA4p L=0.15 W=9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -470 0 1 {name=l41 lab=a}
C {lab_pin.sym} 1920 -530 0 1 {name=l42 lab=vddd}
C {lab_pin.sym} 1920 -500 0 1 {name=l43 lab=vddd}
C {lab_pin.sym} 1880 -500 0 0 {name=l44 lab=ta}
T {W 3/9, and in latch B: drives the selector and keeps its kickback off the storage nodes. 3/9 steepens mp, which takes edge mismatch off the pass gates and the output inverter} 1960 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -500 0 0 {name=MA4n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -530 0 1 {name=l45 lab=a}
C {lab_pin.sym} 2320 -470 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2320 -500 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2280 -500 0 0 {name=l48 lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MA5p L=0.15 W=9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -670 0 1 {name=l49 lab=a_b}
C {lab_pin.sym} 320 -730 0 1 {name=l50 lab=vddd}
C {lab_pin.sym} 320 -700 0 1 {name=l51 lab=vddd}
C {lab_pin.sym} 280 -700 0 0 {name=l52 lab=sa}
C {sky130_fd_pr/nfet_01v8.sym} 700 -700 0 0 {name=MA5n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -730 0 1 {name=l53 lab=a_b}
C {lab_pin.sym} 720 -670 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 720 -700 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 680 -700 0 0 {name=l56 lab=sa}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -700 0 0 {name=MS0n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -730 0 1 {name=l57 lab=ib}
C {lab_pin.sym} 1120 -670 0 1 {name=l58 lab=a}
C {lab_pin.sym} 1120 -700 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1080 -700 0 0 {name=l60 lab=mode_b}
T {minimum: B takes A, or not A when mixing} 1160 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MS0p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -670 0 1 {name=l61 lab=ib}
C {lab_pin.sym} 1520 -730 0 1 {name=l62 lab=a}
C {lab_pin.sym} 1520 -700 0 1 {name=l63 lab=vddd}
C {lab_pin.sym} 1480 -700 0 0 {name=l64 lab=mode}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -700 0 0 {name=MS1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -730 0 1 {name=l65 lab=ib}
C {lab_pin.sym} 1920 -670 0 1 {name=l66 lab=a_b}
C {lab_pin.sym} 1920 -700 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1880 -700 0 0 {name=l68 lab=mode}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -700 0 0 {name=MS1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -670 0 1 {name=l69 lab=ib}
C {lab_pin.sym} 2320 -730 0 1 {name=l70 lab=a_b}
C {lab_pin.sym} 2320 -700 0 1 {name=l71 lab=vddd}
C {lab_pin.sym} 2280 -700 0 0 {name=l72 lab=mode_b}
C {sky130_fd_pr/nfet_01v8.sym} 300 -900 0 0 {name=MB0n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -930 0 1 {name=l73 lab=sb}
C {lab_pin.sym} 320 -870 0 1 {name=l74 lab=ib}
C {lab_pin.sym} 320 -900 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 280 -900 0 0 {name=l76 lab=clk_latch}
T {latch B, open while clk_latch is high. Twice the minimum, so that sb settles under the 3/9 buffer in time at ss_cold} 360 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -900 0 0 {name=MB0p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -870 0 1 {name=l77 lab=sb}
C {lab_pin.sym} 720 -930 0 1 {name=l78 lab=ib}
C {lab_pin.sym} 720 -900 0 1 {name=l79 lab=vddd}
C {lab_pin.sym} 680 -900 0 0 {name=l80 lab=clk_latch_b}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -900 0 0 {name=MB1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -870 0 1 {name=l81 lab=tb}
C {lab_pin.sym} 1120 -930 0 1 {name=l82 lab=vddd}
C {lab_pin.sym} 1120 -900 0 1 {name=l83 lab=vddd}
C {lab_pin.sym} 1080 -900 0 0 {name=l84 lab=sb}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -900 0 0 {name=MB1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -930 0 1 {name=l85 lab=tb}
C {lab_pin.sym} 1520 -870 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1520 -900 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1480 -900 0 0 {name=l88 lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -900 0 0 {name=MB2p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -870 0 1 {name=l89 lab=fb}
C {lab_pin.sym} 1920 -930 0 1 {name=l90 lab=vddd}
C {lab_pin.sym} 1920 -900 0 1 {name=l91 lab=vddd}
C {lab_pin.sym} 1880 -900 0 0 {name=l92 lab=tb}
T {weak keeper} 1960 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -900 0 0 {name=MB2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -930 0 1 {name=l93 lab=fb}
C {lab_pin.sym} 2320 -870 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2320 -900 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2280 -900 0 0 {name=l96 lab=tb}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1100 0 0 {name=MB3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -1130 0 1 {name=l97 lab=sb}
C {lab_pin.sym} 320 -1070 0 1 {name=l98 lab=fb}
C {lab_pin.sym} 320 -1100 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 280 -1100 0 0 {name=l100 lab=clk_latch_b}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1100 0 0 {name=MB3p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -1070 0 1 {name=l101 lab=sb}
C {lab_pin.sym} 720 -1130 0 1 {name=l102 lab=fb}
C {lab_pin.sym} 720 -1100 0 1 {name=l103 lab=vddd}
C {lab_pin.sym} 680 -1100 0 0 {name=l104 lab=clk_latch}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1100 0 0 {name=MB4p L=0.15 W=9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -1070 0 1 {name=l105 lab=b}
C {lab_pin.sym} 1120 -1130 0 1 {name=l106 lab=vddd}
C {lab_pin.sym} 1120 -1100 0 1 {name=l107 lab=vddd}
C {lab_pin.sym} 1080 -1100 0 0 {name=l108 lab=tb}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1100 0 0 {name=MB4n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -1130 0 1 {name=l109 lab=b}
C {lab_pin.sym} 1520 -1070 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1520 -1100 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1480 -1100 0 0 {name=l112 lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1100 0 0 {name=MB5p L=0.15 W=9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -1070 0 1 {name=l113 lab=b_b}
C {lab_pin.sym} 1920 -1130 0 1 {name=l114 lab=vddd}
C {lab_pin.sym} 1920 -1100 0 1 {name=l115 lab=vddd}
C {lab_pin.sym} 1880 -1100 0 0 {name=l116 lab=sb}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -1100 0 0 {name=MB5n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -1130 0 1 {name=l117 lab=b_b}
C {lab_pin.sym} 2320 -1070 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2320 -1100 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2280 -1100 0 0 {name=l120 lab=sb}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1300 0 0 {name=MP0n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -1330 0 1 {name=l121 lab=mp}
C {lab_pin.sym} 320 -1270 0 1 {name=l122 lab=a_b}
C {lab_pin.sym} 320 -1300 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 280 -1300 0 0 {name=l124 lab=clk}
T {W 2/6: selector, p wide for equal rise and fall. Its threshold sets most of the random edge at ss_cold, but wider gates slow the shared clock and raise the glitch there} 360 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1300 0 0 {name=MP0p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -1270 0 1 {name=l125 lab=mp}
C {lab_pin.sym} 720 -1330 0 1 {name=l126 lab=a_b}
C {lab_pin.sym} 720 -1300 0 1 {name=l127 lab=vddd}
C {lab_pin.sym} 680 -1300 0 0 {name=l128 lab=clk_b}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1300 0 0 {name=MP1n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -1330 0 1 {name=l129 lab=mp}
C {lab_pin.sym} 1120 -1270 0 1 {name=l130 lab=b_b}
C {lab_pin.sym} 1120 -1300 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1080 -1300 0 0 {name=l132 lab=clk_b}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1300 0 0 {name=MP1p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -1270 0 1 {name=l133 lab=mp}
C {lab_pin.sym} 1520 -1330 0 1 {name=l134 lab=b_b}
C {lab_pin.sym} 1520 -1300 0 1 {name=l135 lab=vddd}
C {lab_pin.sym} 1480 -1300 0 0 {name=l136 lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1300 0 0 {name=MN0n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -1330 0 1 {name=l137 lab=mn}
C {lab_pin.sym} 1920 -1270 0 1 {name=l138 lab=a}
C {lab_pin.sym} 1920 -1300 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1880 -1300 0 0 {name=l140 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1300 0 0 {name=MN0p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -1270 0 1 {name=l141 lab=mn}
C {lab_pin.sym} 2320 -1330 0 1 {name=l142 lab=a}
C {lab_pin.sym} 2320 -1300 0 1 {name=l143 lab=vddd}
C {lab_pin.sym} 2280 -1300 0 0 {name=l144 lab=clk_b}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1500 0 0 {name=MN1n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -1530 0 1 {name=l145 lab=mn}
C {lab_pin.sym} 320 -1470 0 1 {name=l146 lab=b}
C {lab_pin.sym} 320 -1500 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 280 -1500 0 0 {name=l148 lab=clk_b}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1500 0 0 {name=MN1p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -1470 0 1 {name=l149 lab=mn}
C {lab_pin.sym} 720 -1530 0 1 {name=l150 lab=b}
C {lab_pin.sym} 720 -1500 0 1 {name=l151 lab=vddd}
C {lab_pin.sym} 680 -1500 0 0 {name=l152 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1500 0 0 {name=MQ0p L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -1470 0 1 {name=l153 lab=q}
C {lab_pin.sym} 1120 -1530 0 1 {name=l154 lab=vddd}
C {lab_pin.sym} 1120 -1500 0 1 {name=l155 lab=vddd}
C {lab_pin.sym} 1080 -1500 0 0 {name=l156 lab=mp}
T {W 4/10: switch driver input plus 20 fF, with room for a driver input 1.5 times larger} 1160 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1500 0 0 {name=MQ0n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -1530 0 1 {name=l157 lab=q}
C {lab_pin.sym} 1520 -1470 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1520 -1500 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1480 -1500 0 0 {name=l160 lab=mp}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1500 0 0 {name=MQ1p L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -1470 0 1 {name=l161 lab=q_b}
C {lab_pin.sym} 1920 -1530 0 1 {name=l162 lab=vddd}
C {lab_pin.sym} 1920 -1500 0 1 {name=l163 lab=vddd}
C {lab_pin.sym} 1880 -1500 0 0 {name=l164 lab=mn}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -1500 0 0 {name=MQ1n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -1530 0 1 {name=l165 lab=q_b}
C {lab_pin.sym} 2320 -1470 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 2320 -1500 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2280 -1500 0 0 {name=l168 lab=mn}
