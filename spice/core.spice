* Himix core: switch drivers and the two 255-unit resistor networks

* Unit resistor, 12.45 kohm with its head at tt, so that with its share of the switch (297 ohm
* at tt, driver bench) a unit is 12.75 kohm. L stays on the 0.005 um grid that the layout paints.
* W 0.5 x L 17.605 um gives an 8.8 um2 body for about 1.2 % mismatch a unit.
.subckt unit_resistor top bottom vss
xres top bottom vss sky130_fd_pr__res_high_po w=0.5 l=17.605
.ends unit_resistor

* Every unit is its own instance so that each draws its own mismatch.
.subckt resistor_x2 top bottom vss
x1 top bottom vss unit_resistor
x2 top bottom vss unit_resistor
.ends resistor_x2

.subckt resistor_x4 top bottom vss
x1 top bottom vss resistor_x2
x2 top bottom vss resistor_x2
.ends resistor_x4

.subckt resistor_x8 top bottom vss
x1 top bottom vss resistor_x4
x2 top bottom vss resistor_x4
.ends resistor_x8

.subckt resistor_x16 top bottom vss
x1 top bottom vss resistor_x8
x2 top bottom vss resistor_x8
.ends resistor_x16

* Slices
.subckt slice_w16 q q_b vrefp outp outn vdda vss
xdriver q q_b vrefp swp swn vdda vss switch_driver_w16
xresp swp outp vss resistor_x16
xresn swn outn vss resistor_x16
.ends slice_w16

.subckt slice_w8 q q_b vrefp outp outn vdda vss
xdriver q q_b vrefp swp swn vdda vss switch_driver_w8
xresp swp outp vss resistor_x8
xresn swn outn vss resistor_x8
.ends slice_w8

.subckt slice_w4 q q_b vrefp outp outn vdda vss
xdriver q q_b vrefp swp swn vdda vss switch_driver_w4
xresp swp outp vss resistor_x4
xresn swn outn vss resistor_x4
.ends slice_w4

.subckt slice_w2 q q_b vrefp outp outn vdda vss
xdriver q q_b vrefp swp swn vdda vss switch_driver_w2
xresp swp outp vss resistor_x2
xresn swn outn vss resistor_x2
.ends slice_w2

.subckt slice_w1 q q_b vrefp outp outn vdda vss
xdriver q q_b vrefp swp swn vdda vss switch_driver_w1
xresp swp outp vss unit_resistor
xresn swn outn vss unit_resistor
.ends slice_w1

.subckt core q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18
+ vrefp outp outn vdda vss

* Unary cells
xslice0 q0 qb0 vrefp outp outn vdda vss slice_w16
xslice1 q1 qb1 vrefp outp outn vdda vss slice_w16
xslice2 q2 qb2 vrefp outp outn vdda vss slice_w16
xslice3 q3 qb3 vrefp outp outn vdda vss slice_w16
xslice4 q4 qb4 vrefp outp outn vdda vss slice_w16
xslice5 q5 qb5 vrefp outp outn vdda vss slice_w16
xslice6 q6 qb6 vrefp outp outn vdda vss slice_w16
xslice7 q7 qb7 vrefp outp outn vdda vss slice_w16
xslice8 q8 qb8 vrefp outp outn vdda vss slice_w16
xslice9 q9 qb9 vrefp outp outn vdda vss slice_w16
xslice10 q10 qb10 vrefp outp outn vdda vss slice_w16
xslice11 q11 qb11 vrefp outp outn vdda vss slice_w16
xslice12 q12 qb12 vrefp outp outn vdda vss slice_w16
xslice13 q13 qb13 vrefp outp outn vdda vss slice_w16
xslice14 q14 qb14 vrefp outp outn vdda vss slice_w16

* Binary cells
xslice15 q15 qb15 vrefp outp outn vdda vss slice_w8
xslice16 q16 qb16 vrefp outp outn vdda vss slice_w4
xslice17 q17 qb17 vrefp outp outn vdda vss slice_w2
xslice18 q18 qb18 vrefp outp outn vdda vss slice_w1

.ends core
