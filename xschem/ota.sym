v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 -60 40 {}
L 4 -60 -40 60 0 {}
L 4 -60 40 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=ibias dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {+} -55 -30 0 0 0.2 0.2 {}
T {-} -55 -10 0 0 0.2 0.2 {}
T {inp} -110 -32 0 0 0.15 0.15 {}
T {inn} -110 -12 0 0 0.15 0.15 {}
T {ibias} -120 8 0 0 0.15 0.15 {}
T {out} 85 -12 0 0 0.15 0.15 {}
T {vdda} 5 -60 0 0 0.15 0.15 {}
T {vss} 5 48 0 0 0.15 0.15 {}
T {@name} 20 -40 0 0 0.2 0.2 {}
T {@symname} -40 25 0 0 0.2 0.2 {}
