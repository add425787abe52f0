* Vref+ buffer start-up after the supply ramp, loaded by the core at midscale
.include spice/core.spice
.include bench/transformer.spice

* supply ramp, bias current ramps with it
vdda vdda 0 pwl(0 0 1u {vdd})
ibias vdda ibias pwl(0 0 1u 10u)
vref vref_src 0 {vref_in}
rin vref_src vref 1k

xdut vref vrefp vrefp ibias vdda 0 vref_buffer

* core at midscale (cells 0 to 7 on), its inputs from kit cells on the same supply
xcore q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18
+ vrefp outp outn vdda 0 core
xload outp outn transformer
xinv0 0 0 0 vdda vdda q0 sky130_fd_sc_hd__inv_2
xbuf0 0 0 0 vdda vdda qb0 sky130_fd_sc_hd__buf_2
xinv1 0 0 0 vdda vdda q1 sky130_fd_sc_hd__inv_2
xbuf1 0 0 0 vdda vdda qb1 sky130_fd_sc_hd__buf_2
xinv2 0 0 0 vdda vdda q2 sky130_fd_sc_hd__inv_2
xbuf2 0 0 0 vdda vdda qb2 sky130_fd_sc_hd__buf_2
xinv3 0 0 0 vdda vdda q3 sky130_fd_sc_hd__inv_2
xbuf3 0 0 0 vdda vdda qb3 sky130_fd_sc_hd__buf_2
xinv4 0 0 0 vdda vdda q4 sky130_fd_sc_hd__inv_2
xbuf4 0 0 0 vdda vdda qb4 sky130_fd_sc_hd__buf_2
xinv5 0 0 0 vdda vdda q5 sky130_fd_sc_hd__inv_2
xbuf5 0 0 0 vdda vdda qb5 sky130_fd_sc_hd__buf_2
xinv6 0 0 0 vdda vdda q6 sky130_fd_sc_hd__inv_2
xbuf6 0 0 0 vdda vdda qb6 sky130_fd_sc_hd__buf_2
xinv7 0 0 0 vdda vdda q7 sky130_fd_sc_hd__inv_2
xbuf7 0 0 0 vdda vdda qb7 sky130_fd_sc_hd__buf_2
xinv8 vdda 0 0 vdda vdda q8 sky130_fd_sc_hd__inv_2
xbuf8 vdda 0 0 vdda vdda qb8 sky130_fd_sc_hd__buf_2
xinv9 vdda 0 0 vdda vdda q9 sky130_fd_sc_hd__inv_2
xbuf9 vdda 0 0 vdda vdda qb9 sky130_fd_sc_hd__buf_2
xinv10 vdda 0 0 vdda vdda q10 sky130_fd_sc_hd__inv_2
xbuf10 vdda 0 0 vdda vdda qb10 sky130_fd_sc_hd__buf_2
xinv11 vdda 0 0 vdda vdda q11 sky130_fd_sc_hd__inv_2
xbuf11 vdda 0 0 vdda vdda qb11 sky130_fd_sc_hd__buf_2
xinv12 vdda 0 0 vdda vdda q12 sky130_fd_sc_hd__inv_2
xbuf12 vdda 0 0 vdda vdda qb12 sky130_fd_sc_hd__buf_2
xinv13 vdda 0 0 vdda vdda q13 sky130_fd_sc_hd__inv_2
xbuf13 vdda 0 0 vdda vdda qb13 sky130_fd_sc_hd__buf_2
xinv14 vdda 0 0 vdda vdda q14 sky130_fd_sc_hd__inv_2
xbuf14 vdda 0 0 vdda vdda qb14 sky130_fd_sc_hd__buf_2
xinv15 vdda 0 0 vdda vdda q15 sky130_fd_sc_hd__inv_2
xbuf15 vdda 0 0 vdda vdda qb15 sky130_fd_sc_hd__buf_2
xinv16 vdda 0 0 vdda vdda q16 sky130_fd_sc_hd__inv_2
xbuf16 vdda 0 0 vdda vdda qb16 sky130_fd_sc_hd__buf_2
xinv17 vdda 0 0 vdda vdda q17 sky130_fd_sc_hd__inv_2
xbuf17 vdda 0 0 vdda vdda qb17 sky130_fd_sc_hd__buf_2
xinv18 vdda 0 0 vdda vdda q18 sky130_fd_sc_hd__inv_2
xbuf18 vdda 0 0 vdda vdda qb18 sky130_fd_sc_hd__buf_2

.control
save vrefp vref_src
tran 5n 30u

* final value and its flatness over the last 5 us
let last = length(time) - 1
let vfinal = v(vrefp)[last]
let tail = abs(v(vrefp) - vfinal) * (time ge 25u)
let drift = vecmax(tail)

* last time outside the 1 % band, from the end of the ramp
let outside = abs(v(vrefp) - vfinal) gt (0.01 * vfinal)
let tlast = vecmax(time * outside)
let settle = (tlast - 1u) / 1u
if settle < 0
  let settle = 0
end

if abs(vfinal - v(vref_src)[last]) gt 0.02
  echo "error: Vref+ ends at $&vfinal V, not near vref_in"
else
  if drift gt (0.001 * vfinal)
    echo "error: Vref+ still moves $&drift V over the last 5 us"
  else
    echo "vrefp_final_v = $&vfinal"
    echo "settle_us = $&settle"
  end
end
.endc
.end
