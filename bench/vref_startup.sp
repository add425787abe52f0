* Vref+ buffer start-up after the supply ramp

* supply ramp, bias current ramps with it
vdda vdda 0 pwl(0 0 1u {vdd})
ibias vdda ibias pwl(0 0 1u 10u)
vref vref_src 0 {vref_in}
rin vref_src vref 1k

xdut vref vrefp vrefp ibias vdda 0 vref_buffer

* midscale core current, plain resistor
rload vrefp 0 100

.control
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
