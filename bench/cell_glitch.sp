* Himix conversion cell on its clock buffer: glitch and clock-to-q

* supply and clock source
vddd vddd 0 {vdd}
vclk src 0 pulse(0 {vdd} 0.5n 100p 100p 1.15n 2.5n)
rclk src clk_in 50

xclk clk_in clk clk_b clk_latch clk_latch_b clk_dig vddd 0 clock_buffer

* wire of the clock trees in the cells level, lumped
cclk clk 0 216f
cclkb clk_b 0 216f
clat clk_latch 0 203f
clatb clk_latch_b 0 203f
cdig clk_dig 0 100f

* data from decoder flops
xtog clk_dig dtn 0 0 vddd vddd dt sky130_fd_sc_hd__dfxtp_1
xtoginv dt 0 0 vddd vddd dtn sky130_fd_sc_hd__inv_1
xcon clk_dig vddd 0 0 vddd vddd dc sky130_fd_sc_hd__dfxtp_1

* measured cells: toggle and constant data, baseband and mixing
x1 dt 0 clk clk_b clk_latch clk_latch_b q1 qb1 vddd 0 cell
x2 dc 0 clk clk_b clk_latch clk_latch_b q2 qb2 vddd 0 cell
x3 dt vddd clk clk_b clk_latch clk_latch_b q3 qb3 vddd 0 cell
x4 dc vddd clk clk_b clk_latch clk_latch_b q4 qb4 vddd 0 cell

* next stage of the measured cells: a w16 switch driver with its 16-unit resistors
.include spice/core.spice
vvrefp vrefp 0 {vref_in}
vmid mid 0 {vref_in / 2}
xdrive1 q1 qb1 vrefp s1p s1n vddd 0 switch_driver_w16
xunits1p s1p mid 0 resistor_x16
xunits1n s1n mid 0 resistor_x16
xdrive2 q2 qb2 vrefp s2p s2n vddd 0 switch_driver_w16
xunits2p s2p mid 0 resistor_x16
xunits2n s2n mid 0 resistor_x16
xdrive3 q3 qb3 vrefp s3p s3n vddd 0 switch_driver_w16
xunits3p s3p mid 0 resistor_x16
xunits3n s3n mid 0 resistor_x16
xdrive4 q4 qb4 vrefp s4p s4n vddd 0 switch_driver_w16
xunits4p s4p mid 0 resistor_x16
xunits4n s4n mid 0 resistor_x16
cq1 q1 0 20f
cqb1 qb1 0 20f
cq2 q2 0 20f
cqb2 qb2 0 20f
cq3 q3 0 20f
cqb3 qb3 0 20f
cq4 q4 0 20f
cqb4 qb4 0 20f

* remaining 15 cells load the clock tree, static to save run time
x5 vddd 0 clk clk_b clk_latch clk_latch_b q5 qb5 vddd 0 cell
x6 0 0 clk clk_b clk_latch clk_latch_b q6 qb6 vddd 0 cell
x7 vddd 0 clk clk_b clk_latch clk_latch_b q7 qb7 vddd 0 cell
x8 0 0 clk clk_b clk_latch clk_latch_b q8 qb8 vddd 0 cell
x9 vddd 0 clk clk_b clk_latch clk_latch_b q9 qb9 vddd 0 cell
x10 0 0 clk clk_b clk_latch clk_latch_b q10 qb10 vddd 0 cell
x11 vddd 0 clk clk_b clk_latch clk_latch_b q11 qb11 vddd 0 cell
x12 0 0 clk clk_b clk_latch clk_latch_b q12 qb12 vddd 0 cell
x13 vddd 0 clk clk_b clk_latch clk_latch_b q13 qb13 vddd 0 cell
x14 0 0 clk clk_b clk_latch clk_latch_b q14 qb14 vddd 0 cell
x15 vddd 0 clk clk_b clk_latch clk_latch_b q15 qb15 vddd 0 cell
x16 0 0 clk clk_b clk_latch clk_latch_b q16 qb16 vddd 0 cell
x17 vddd 0 clk clk_b clk_latch clk_latch_b q17 qb17 vddd 0 cell
x18 0 0 clk clk_b clk_latch clk_latch_b q18 qb18 vddd 0 cell
x19 vddd 0 clk clk_b clk_latch clk_latch_b q19 qb19 vddd 0 cell
cq5 q5 0 26f
cqb5 qb5 0 26f
cq6 q6 0 26f
cqb6 qb6 0 26f
cq7 q7 0 26f
cqb7 qb7 0 26f
cq8 q8 0 26f
cqb8 qb8 0 26f
cq9 q9 0 26f
cqb9 qb9 0 26f
cq10 q10 0 26f
cqb10 qb10 0 26f
cq11 q11 0 26f
cqb11 qb11 0 26f
cq12 q12 0 26f
cqb12 qb12 0 26f
cq13 q13 0 26f
cqb13 qb13 0 26f
cq14 q14 0 26f
cqb14 qb14 0 26f
cq15 q15 0 26f
cqb15 qb15 0 26f
cq16 q16 0 26f
cqb16 qb16 0 26f
cq17 q17 0 26f
cqb17 qb17 0 26f
cq18 q18 0 26f
cqb18 qb18 0 26f
cq19 q19 0 26f
cqb19 qb19 0 26f

.control
set num_threads=1
save clk_in clk clk_b clk_latch vddd q1 qb1 q2 qb2 q3 qb3 q4 qb4
tran 1p 7.1n 0 20p
let supply = mean(v(vddd))
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply

* clock edges of the second period
meas tran tin when v(clk_in)=$&half rise=2
let from = tin - 0.2n
meas tran tck when v(clk)=$&half rise=1 td=$&from
meas tran tckf when v(clk)=$&half fall=1 td=$&tck
meas tran tckn when v(clk)=$&half rise=1 td=$&tckf

* clock-to-q, baseband: both q edges follow rising clock edges
meas tran tq1r when v(q1)=$&half rise=1 td=$&from
meas tran tq1f when v(q1)=$&half fall=1 td=$&from
let back = tq1r - 1n
meas tran tc1r when v(clk)=$&half cross=1 td=$&back
let back = tq1f - 1n
meas tran tc1f when v(clk)=$&half cross=1 td=$&back
let tcq_rise_baseband_ps = 1e12 * (tq1r - tc1r)
let tcq_fall_baseband_ps = 1e12 * (tq1f - tc1f)

* clock-to-q, mixing: q rises on one clock edge and falls on the other
meas tran tq4r when v(q4)=$&half rise=1 td=$&from
meas tran tq4f when v(q4)=$&half fall=1 td=$&from
let back = tq4r - 1n
meas tran tc4r when v(clk)=$&half cross=1 td=$&back
meas tran tqb4f when v(qb4)=$&half fall=1 td=$&back
let back = tq4f - 1n
meas tran tc4f when v(clk)=$&half cross=1 td=$&back
meas tran tqb4r when v(qb4)=$&half rise=1 td=$&back
let tcq_rise_mixing_ps = 1e12 * (tq4r - tc4r)
let tcq_fall_mixing_ps = 1e12 * (tq4f - tc4f)
let q_skew_mixing_ps = 1e12 * max(abs(tqb4f - tq4r), abs(tqb4r - tq4f))
let tcq_rise_fall_mixing_ps = abs(tcq_rise_mixing_ps - tcq_fall_mixing_ps)
print tcq_rise_baseband_ps tcq_fall_baseband_ps tcq_rise_mixing_ps tcq_fall_mixing_ps q_skew_mixing_ps tcq_rise_fall_mixing_ps

* q edge times
let back = tq4r - 0.3n
meas tran q4r trig v(q4) val=$&low rise=1 td=$&back targ v(q4) val=$&high rise=1 td=$&back
let back = tq4f - 0.3n
meas tran q4f trig v(q4) val=$&high fall=1 td=$&back targ v(q4) val=$&low fall=1 td=$&back
let q_rise_ps = 1e12 * q4r
let q_fall_ps = 1e12 * q4f
print q_rise_ps q_fall_ps

* glitch area on the deselecting edges of one period
* An edge where q holds counts its whole excursion, an edge where q moves counts its overshoot only.
let edges = vector(2)
let edges[0] = tckf
let edges[1] = tckn
let names = vector(4)
foreach node q1 q2 q3 q4
  let worst = 0
  foreach k 0 1
    let start = edges[$k] - 100p
    let stop = edges[$k] + 0.9n
    meas tran vstart find v($node) at=$&start
    meas tran vend find v($node) at=$&stop
    let dir = vend - vstart
    if abs(dir) < half
      let dev = abs(v($node) - vend)
    else
      let dev = (v($node) - vend) * dir / abs(dir)
      let dev = (dev + abs(dev)) / 2
    end
    meas tran area integ dev from=$&start to=$&stop
    if area > worst
      let worst = area
    end
  end
  let glitch_$node = 1e12 * worst
end
let glitch_toggle_baseband_vps = glitch_q1
let glitch_constant_baseband_vps = glitch_q2
let glitch_toggle_mixing_vps = glitch_q3
let glitch_constant_mixing_vps = glitch_q4
print glitch_toggle_baseband_vps glitch_constant_baseband_vps glitch_toggle_mixing_vps glitch_constant_mixing_vps
.endc

.end
