* Himix top level
.include spice/cells.spice
.include spice/core.spice

.subckt himix code0 code1 code2 code3 code4 code5 code6 code7 rst_n clk_in mode vref_in ibias
+ outp outn vdda vddd vss

* decoder, unary cells first, then binary weights 8 to 1
xdecoder clk_dig rst_n code0 code1 code2 code3 code4 code5 code6 code7
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d18 d17 d16 d15 vddd vss decoder

* clock buffer, clock trees and conversion cells
xcells clk_in mode d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18
+ clk_dig vddd vss cells

* switch drivers and resistor network
xcore q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18
+ vrefp outp outn vdda vss core

* Vref+ buffer, sensed at the core
xvref vref_in vrefp vrefp ibias vdda vss vref_buffer

* estimated wire loads, dropped once the core is drawn
cwire_clk_dig clk_dig vss 100f
cwire_d0  d0  vss 30f
cwire_d1  d1  vss 30f
cwire_d2  d2  vss 30f
cwire_d3  d3  vss 30f
cwire_d4  d4  vss 30f
cwire_d5  d5  vss 30f
cwire_d6  d6  vss 30f
cwire_d7  d7  vss 30f
cwire_d8  d8  vss 30f
cwire_d9  d9  vss 30f
cwire_d10 d10 vss 30f
cwire_d11 d11 vss 30f
cwire_d12 d12 vss 30f
cwire_d13 d13 vss 30f
cwire_d14 d14 vss 30f
cwire_d15 d15 vss 30f
cwire_d16 d16 vss 30f
cwire_d17 d17 vss 30f
cwire_d18 d18 vss 30f
cwire_q0   q0   vss 20f
cwire_qb0  qb0  vss 20f
cwire_q1   q1   vss 20f
cwire_qb1  qb1  vss 20f
cwire_q2   q2   vss 20f
cwire_qb2  qb2  vss 20f
cwire_q3   q3   vss 20f
cwire_qb3  qb3  vss 20f
cwire_q4   q4   vss 20f
cwire_qb4  qb4  vss 20f
cwire_q5   q5   vss 20f
cwire_qb5  qb5  vss 20f
cwire_q6   q6   vss 20f
cwire_qb6  qb6  vss 20f
cwire_q7   q7   vss 20f
cwire_qb7  qb7  vss 20f
cwire_q8   q8   vss 20f
cwire_qb8  qb8  vss 20f
cwire_q9   q9   vss 20f
cwire_qb9  qb9  vss 20f
cwire_q10  q10  vss 20f
cwire_qb10 qb10 vss 20f
cwire_q11  q11  vss 20f
cwire_qb11 qb11 vss 20f
cwire_q12  q12  vss 20f
cwire_qb12 qb12 vss 20f
cwire_q13  q13  vss 20f
cwire_qb13 qb13 vss 20f
cwire_q14  q14  vss 20f
cwire_qb14 qb14 vss 20f
cwire_q15  q15  vss 20f
cwire_qb15 qb15 vss 20f
cwire_q16  q16  vss 20f
cwire_qb16 qb16 vss 20f
cwire_q17  q17  vss 20f
cwire_qb17 qb17 vss 20f
cwire_q18  q18  vss 20f
cwire_qb18 qb18 vss 20f

.ends himix
