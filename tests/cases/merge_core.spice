* Small extraction in Magic's form: one inverter drawn as fingers, two units, a dummy
.subckt core in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=1.5 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.3 ps=2.6 w=1.5 l=0.15
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0 ps=0 w=1.5 l=0.15
X3 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.4 as=0.9 ps=6.4 w=3.5 l=0.15
X4 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.4 as=0.9 ps=6.4 w=4.8 l=0.15
X5 out a_10_20# vss sky130_fd_pr__res_high_po w=0.5 l=18.05
X6 out a_10_20# vss sky130_fd_pr__res_high_po w=0.5 l=18.05
X7 vss vss vss sky130_fd_pr__res_high_po w=0.5 l=18.05
C0 out vss 2.5f **FLOATING
C1 in out 0.5f
C2 a_10_20# vss
+ 1f
.ends
