* Himix cells on their clock trees into the core: edge times at the switch nodes
.include spice/cells.spice
.include spice/core.spice
.include bench/transformer.spice

* supplies; the bench's own drivers run from vbench
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* clock from a 50 ohm source with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 1.15n 2.5n)
rclk clk_source clk_in 50

* mixing mode through a kit buffer
vmode mode_source 0 {vdd}
xmode mode_source 0 0 vbench vbench mode sky130_fd_sc_hd__buf_2

* Data: the decoder's output register as 19 kit flops on clk_dig with the top level's 30 fF
* wires, fed from vbench so that vddd supplies the cells level alone. The flops take 0, 1, 1,
* 0, 0 on the first five clock edges (periods 0 to 4), so the cells show 0 in period 1, 1 in
* periods 2 and 3 and 0 in periods 4 and 5. In mixing mode that gives every cell all four
* edges: rising and falling, on the rising and on the falling clock edge.
vdata data_source 0 pwl(0 0 1.25n 0 1.35n {vdd} 6.25n {vdd} 6.35n 0)
xdata data_source 0 0 vbench vbench data sky130_fd_sc_hd__buf_2
xflop0 clk_dig data 0 0 vbench vbench d0 sky130_fd_sc_hd__dfxtp_1
xflop1 clk_dig data 0 0 vbench vbench d1 sky130_fd_sc_hd__dfxtp_1
xflop2 clk_dig data 0 0 vbench vbench d2 sky130_fd_sc_hd__dfxtp_1
xflop3 clk_dig data 0 0 vbench vbench d3 sky130_fd_sc_hd__dfxtp_1
xflop4 clk_dig data 0 0 vbench vbench d4 sky130_fd_sc_hd__dfxtp_1
xflop5 clk_dig data 0 0 vbench vbench d5 sky130_fd_sc_hd__dfxtp_1
xflop6 clk_dig data 0 0 vbench vbench d6 sky130_fd_sc_hd__dfxtp_1
xflop7 clk_dig data 0 0 vbench vbench d7 sky130_fd_sc_hd__dfxtp_1
xflop8 clk_dig data 0 0 vbench vbench d8 sky130_fd_sc_hd__dfxtp_1
xflop9 clk_dig data 0 0 vbench vbench d9 sky130_fd_sc_hd__dfxtp_1
xflop10 clk_dig data 0 0 vbench vbench d10 sky130_fd_sc_hd__dfxtp_1
xflop11 clk_dig data 0 0 vbench vbench d11 sky130_fd_sc_hd__dfxtp_1
xflop12 clk_dig data 0 0 vbench vbench d12 sky130_fd_sc_hd__dfxtp_1
xflop13 clk_dig data 0 0 vbench vbench d13 sky130_fd_sc_hd__dfxtp_1
xflop14 clk_dig data 0 0 vbench vbench d14 sky130_fd_sc_hd__dfxtp_1
xflop15 clk_dig data 0 0 vbench vbench d15 sky130_fd_sc_hd__dfxtp_1
xflop16 clk_dig data 0 0 vbench vbench d16 sky130_fd_sc_hd__dfxtp_1
xflop17 clk_dig data 0 0 vbench vbench d17 sky130_fd_sc_hd__dfxtp_1
xflop18 clk_dig data 0 0 vbench vbench d18 sky130_fd_sc_hd__dfxtp_1
cwire_clk_dig clk_dig 0 100f
cwire_d0 d0 0 30f
cwire_d1 d1 0 30f
cwire_d2 d2 0 30f
cwire_d3 d3 0 30f
cwire_d4 d4 0 30f
cwire_d5 d5 0 30f
cwire_d6 d6 0 30f
cwire_d7 d7 0 30f
cwire_d8 d8 0 30f
cwire_d9 d9 0 30f
cwire_d10 d10 0 30f
cwire_d11 d11 0 30f
cwire_d12 d12 0 30f
cwire_d13 d13 0 30f
cwire_d14 d14 0 30f
cwire_d15 d15 0 30f
cwire_d16 d16 0 30f
cwire_d17 d17 0 30f
cwire_d18 d18 0 30f

xcells clk_in mode d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18
+ clk_dig vddd 0 cells

xcore q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18
+ vrefp outp outn vdda 0 core
xload outp outn transformer

* Vref+ as the buffer leaves it: 0.4 ohm of output resistance and the buffer's decap
vref vref_source 0 {vref_in}
rvref vref_source vrefp 0.4
xdecap1 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=350 l=350 mf=4 m=4
xdecap2 0 vrefp sky130_fd_pr__cap_mim_m3_2 w=350 l=350 mf=4 m=4

* KLU takes about a quarter off the run and moves no edge
.option klu
.csparam supply={vdd}

.control
set num_threads=1
save vddd#branch clk_in clk_dig xcells.clk xcells.clk_b xcells.clk_latch
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18
+ xcells.latch0 xcells.latch1 xcells.latch2 xcells.latch3 xcells.latch4 xcells.latch5
+ xcells.latch6 xcells.latch7 xcells.latch8 xcells.latch9 xcells.latch10 xcells.latch11
+ xcells.latch12 xcells.latch13 xcells.latch14 xcells.latch15 xcells.latch16 xcells.latch17
+ xcells.latch18 xcells.latch_b0 xcells.latch_b1 xcells.latch_b2 xcells.latch_b3
+ xcells.latch_b4 xcells.latch_b5 xcells.latch_b6 xcells.latch_b7 xcells.latch_b8
+ xcells.latch_b9 xcells.latch_b10 xcells.latch_b11 xcells.latch_b12 xcells.latch_b13
+ xcells.latch_b14 xcells.latch_b15 xcells.latch_b16 xcells.latch_b17 xcells.latch_b18
+ xcore.xslice0.swp xcore.xslice0.swn xcore.xslice1.swp xcore.xslice1.swn
+ xcore.xslice2.swp xcore.xslice2.swn xcore.xslice3.swp xcore.xslice3.swn
+ xcore.xslice4.swp xcore.xslice4.swn xcore.xslice5.swp xcore.xslice5.swn
+ xcore.xslice6.swp xcore.xslice6.swn xcore.xslice7.swp xcore.xslice7.swn
+ xcore.xslice8.swp xcore.xslice8.swn xcore.xslice9.swp xcore.xslice9.swn
+ xcore.xslice10.swp xcore.xslice10.swn xcore.xslice11.swp xcore.xslice11.swn
+ xcore.xslice12.swp xcore.xslice12.swn xcore.xslice13.swp xcore.xslice13.swn
+ xcore.xslice14.swp xcore.xslice14.swn xcore.xslice15.swp xcore.xslice15.swn
+ xcore.xslice16.swp xcore.xslice16.swn xcore.xslice17.swp xcore.xslice17.swn
+ xcore.xslice18.swp xcore.xslice18.swn
tran 1p 14n 0 10p
let half = supply / 2
let missing = 0

* clock edges at the pin
meas tran hold_rise_at when v(clk_in)=$&half rise=2
meas tran rise_up_at when v(clk_in)=$&half rise=4
meas tran fall_down_at when v(clk_in)=$&half fall=4
meas tran rise_down_at when v(clk_in)=$&half fall=5
meas tran fall_up_at when v(clk_in)=$&half rise=6

* clock buffer outputs, period 3
let from = rise_up_at - 0.1n
meas tran clk_up when v(xcells.clk)=$&half rise=1 td=$&from
meas tran clk_down when v(xcells.clk)=$&half fall=1 td=$&clk_up
meas tran clk_next when v(xcells.clk)=$&half rise=1 td=$&clk_down
meas tran clk_b_down when v(xcells.clk_b)=$&half fall=1 td=$&from
meas tran clk_b_up when v(xcells.clk_b)=$&half rise=1 td=$&clk_b_down
meas tran latch_up when v(xcells.clk_latch)=$&half rise=1 td=$&from
meas tran dig_up when v(clk_dig)=$&half rise=1 td=$&from
let clk_skew_ps = 1e12 * max(abs(clk_b_down - clk_up), abs(clk_b_up - clk_down))
let clk_duty_pct = 100 * (clk_down - clk_up) / (clk_next - clk_up)
let clk_latch_lag_ps = 1e12 * (latch_up - clk_up)
let clk_dig_from_in_ps = 1e12 * (dig_up - rise_up_at)
let clk_dig_from_clk_ps = 1e12 * (dig_up - clk_up)
print clk_skew_ps clk_duty_pct clk_latch_lag_ps clk_dig_from_in_ps clk_dig_from_clk_ps

* power of the cells level over periods 1 to 4
meas tran supply_current avg i(vddd) from=$&hold_rise_at to=$&fall_up_at
let cells_power_mw = -1e3 * supply_current * supply
print cells_power_mw

* Edge times of every cell: the switch pair crossing, from the clock edge that starts it.
* rise_up is a rising edge on the rising clock edge, rise_down one on the falling clock edge.
* An edge that is not found leaves its sentinel, and the figures are then withheld.
* The pairs are named in full, because the switch nodes of the extracted core are found only
* by the schematic's names as they stand in the deck.
let pair0 = v(xcore.xslice0.swp) - v(xcore.xslice0.swn)
let pair1 = v(xcore.xslice1.swp) - v(xcore.xslice1.swn)
let pair2 = v(xcore.xslice2.swp) - v(xcore.xslice2.swn)
let pair3 = v(xcore.xslice3.swp) - v(xcore.xslice3.swn)
let pair4 = v(xcore.xslice4.swp) - v(xcore.xslice4.swn)
let pair5 = v(xcore.xslice5.swp) - v(xcore.xslice5.swn)
let pair6 = v(xcore.xslice6.swp) - v(xcore.xslice6.swn)
let pair7 = v(xcore.xslice7.swp) - v(xcore.xslice7.swn)
let pair8 = v(xcore.xslice8.swp) - v(xcore.xslice8.swn)
let pair9 = v(xcore.xslice9.swp) - v(xcore.xslice9.swn)
let pair10 = v(xcore.xslice10.swp) - v(xcore.xslice10.swn)
let pair11 = v(xcore.xslice11.swp) - v(xcore.xslice11.swn)
let pair12 = v(xcore.xslice12.swp) - v(xcore.xslice12.swn)
let pair13 = v(xcore.xslice13.swp) - v(xcore.xslice13.swn)
let pair14 = v(xcore.xslice14.swp) - v(xcore.xslice14.swn)
let pair15 = v(xcore.xslice15.swp) - v(xcore.xslice15.swn)
let pair16 = v(xcore.xslice16.swp) - v(xcore.xslice16.swn)
let pair17 = v(xcore.xslice17.swp) - v(xcore.xslice17.swn)
let pair18 = v(xcore.xslice18.swp) - v(xcore.xslice18.swn)
let rise_up = vector(19)
let fall_up = vector(19)
let rise_down = vector(19)
let fall_down = vector(19)
let hold = vector(19)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let sw = pair{$k}
  let edge = 0
  meas tran edge when sw=0 rise=1 td=$&rise_up_at
  let rise_up[$k] = edge - rise_up_at
  let edge = 0
  meas tran edge when sw=0 fall=1 td=$&fall_down_at
  let fall_down[$k] = edge - fall_down_at
  let edge = 0
  meas tran edge when sw=0 rise=1 td=$&rise_down_at
  let rise_down[$k] = edge - rise_down_at
  let edge = 0
  meas tran edge when sw=0 fall=1 td=$&fall_up_at
  let fall_up[$k] = edge - fall_up_at
  if min(min(rise_up[$k], fall_down[$k]), min(rise_down[$k], fall_up[$k])) <= 0
    let missing = missing + 1
  end

* hold of latch A: the flop output's change after latch A has closed (both clock phases
* through mid-supply), on the rising data edge of period 1 and the falling one of period 3
  let closed = 0
  let closed_b = 0
  let change = 0
  meas tran closed when v(xcells.latch{$k})=$&half rise=1 td=$&hold_rise_at
  meas tran closed_b when v(xcells.latch_b{$k})=$&half fall=1 td=$&hold_rise_at
  meas tran change when v(d{$k})=$&half rise=1 td=$&hold_rise_at
  let hold_rise = change - max(closed, closed_b)
  if min(min(closed, closed_b), change) <= 0
    let missing = missing + 1
  end
  let closed = 0
  let closed_b = 0
  let change = 0
  meas tran closed when v(xcells.latch{$k})=$&half rise=1 td=$&rise_up_at
  meas tran closed_b when v(xcells.latch_b{$k})=$&half fall=1 td=$&rise_up_at
  meas tran change when v(d{$k})=$&half fall=1 td=$&rise_up_at
  let hold[$k] = min(hold_rise, change - max(closed, closed_b))
  if min(min(closed, closed_b), change) <= 0
    let missing = missing + 1
  end
end

* the same edges at the cell outputs, ahead of the switch drivers
let q_rise_up = vector(19)
let q_fall_up = vector(19)
let q_rise_down = vector(19)
let q_fall_down = vector(19)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let out = v(q{$k}) - v(qb{$k})
  let edge = 0
  meas tran edge when out=0 rise=1 td=$&rise_up_at
  let q_rise_up[$k] = edge - rise_up_at
  let edge = 0
  meas tran edge when out=0 fall=1 td=$&fall_down_at
  let q_fall_down[$k] = edge - fall_down_at
  let edge = 0
  meas tran edge when out=0 rise=1 td=$&rise_down_at
  let q_rise_down[$k] = edge - rise_down_at
  let edge = 0
  meas tran edge when out=0 fall=1 td=$&fall_up_at
  let q_fall_up[$k] = edge - fall_up_at
  if min(min(q_rise_up[$k], q_fall_down[$k]), min(q_rise_down[$k], q_fall_up[$k])) <= 0
    let missing = missing + 1
  end
end

if missing > 0
  echo "error: $&missing measures of cell edges found nothing; no figures"
  quit 1
end

* 19 pairs for the model: mean of the two clock edges
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let rise = 0.5e12 * (rise_up[$k] + rise_down[$k])
  let fall = 0.5e12 * (fall_up[$k] + fall_down[$k])
  echo "cell{$k}_rise_ps = $&rise"
  echo "cell{$k}_fall_ps = $&fall"
end

* span over the 19 cells and random sigma of the 15 unary cells, worst edge, at both nodes
let edge_span_ps = 0
let unary_sigma_ps = 0
let q_span_ps = 0
let q_sigma_ps = 0
foreach kind rise_up fall_up rise_down fall_down
  let span = 1e12 * (vecmax({$kind}) - vecmin({$kind}))
  let sigma = 1e12 * stddev({$kind}[0,14])
  let edge_span_ps = max(edge_span_ps, span)
  let unary_sigma_ps = max(unary_sigma_ps, sigma)
  let span = 1e12 * (vecmax(q_{$kind}) - vecmin(q_{$kind}))
  let sigma = 1e12 * stddev(q_{$kind}[0,14])
  let q_span_ps = max(q_span_ps, span)
  let q_sigma_ps = max(q_sigma_ps, sigma)
end
let rise_fall_ps = 1e12 * max(vecmax(abs(rise_up - fall_up)), vecmax(abs(rise_down - fall_down)))
let latch_hold_ps = 1e12 * vecmin(hold)
print edge_span_ps q_span_ps unary_sigma_ps q_sigma_ps rise_fall_ps latch_hold_ps
.endc

.end
