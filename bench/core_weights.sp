* Himix core alone: weights of the 19 cells from one operating point each

* Supplies, and both outputs held at mid-reference so that every cell sees the same voltage
vvrefp vrefp 0 {vref_in}
vvdda vdda 0 {vdd}
voutp outp 0 {vref_in / 2}
voutn outn 0 {vref_in / 2}

* Point 0 has every cell low, point j + 1 has cell j high and the others low
vsel sel 0 0
bq0 q0 0 v = abs(v(sel) - 1) < 0.5 ? {vdd} : 0
bq1 q1 0 v = abs(v(sel) - 2) < 0.5 ? {vdd} : 0
bq2 q2 0 v = abs(v(sel) - 3) < 0.5 ? {vdd} : 0
bq3 q3 0 v = abs(v(sel) - 4) < 0.5 ? {vdd} : 0
bq4 q4 0 v = abs(v(sel) - 5) < 0.5 ? {vdd} : 0
bq5 q5 0 v = abs(v(sel) - 6) < 0.5 ? {vdd} : 0
bq6 q6 0 v = abs(v(sel) - 7) < 0.5 ? {vdd} : 0
bq7 q7 0 v = abs(v(sel) - 8) < 0.5 ? {vdd} : 0
bq8 q8 0 v = abs(v(sel) - 9) < 0.5 ? {vdd} : 0
bq9 q9 0 v = abs(v(sel) - 10) < 0.5 ? {vdd} : 0
bq10 q10 0 v = abs(v(sel) - 11) < 0.5 ? {vdd} : 0
bq11 q11 0 v = abs(v(sel) - 12) < 0.5 ? {vdd} : 0
bq12 q12 0 v = abs(v(sel) - 13) < 0.5 ? {vdd} : 0
bq13 q13 0 v = abs(v(sel) - 14) < 0.5 ? {vdd} : 0
bq14 q14 0 v = abs(v(sel) - 15) < 0.5 ? {vdd} : 0
bq15 q15 0 v = abs(v(sel) - 16) < 0.5 ? {vdd} : 0
bq16 q16 0 v = abs(v(sel) - 17) < 0.5 ? {vdd} : 0
bq17 q17 0 v = abs(v(sel) - 18) < 0.5 ? {vdd} : 0
bq18 q18 0 v = abs(v(sel) - 19) < 0.5 ? {vdd} : 0
bqb0 qb0 0 v = {vdd} - v(q0)
bqb1 qb1 0 v = {vdd} - v(q1)
bqb2 qb2 0 v = {vdd} - v(q2)
bqb3 qb3 0 v = {vdd} - v(q3)
bqb4 qb4 0 v = {vdd} - v(q4)
bqb5 qb5 0 v = {vdd} - v(q5)
bqb6 qb6 0 v = {vdd} - v(q6)
bqb7 qb7 0 v = {vdd} - v(q7)
bqb8 qb8 0 v = {vdd} - v(q8)
bqb9 qb9 0 v = {vdd} - v(q9)
bqb10 qb10 0 v = {vdd} - v(q10)
bqb11 qb11 0 v = {vdd} - v(q11)
bqb12 qb12 0 v = {vdd} - v(q12)
bqb13 qb13 0 v = {vdd} - v(q13)
bqb14 qb14 0 v = {vdd} - v(q14)
bqb15 qb15 0 v = {vdd} - v(q15)
bqb16 qb16 0 v = {vdd} - v(q16)
bqb17 qb17 0 v = {vdd} - v(q17)
bqb18 qb18 0 v = {vdd} - v(q18)

xcore q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18
+ vrefp outp outn vdda 0 core

.dc vsel 0 19 1

.control
set num_threads=1
run

* current that each cell adds into outp and takes from outn, against the all-low point
let current_p = i(voutp)
let current_n = i(voutn)
let into_p = current_p - current_p[0]
let into_n = current_n[0] - current_n
compose nominal values 0 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 8 4 2 1
if length(into_p) = 20
  let lsb_p = mean(into_p) * 20 / 255
  let lsb_n = mean(into_n) * 20 / 255
  let error_p = vecmax(abs(into_p / lsb_p - nominal))
  let error_n = vecmax(abs(into_n / lsb_n - nominal))
  compose both values $&error_p $&error_n
  let worst = vecmax(both)
  let lsb_ua = 1e6 * (lsb_p + lsb_n) / 2
  echo "weight_error_p_lsb = $&error_p"
  echo "weight_error_n_lsb = $&error_n"
  echo "weight_error_lsb = $&worst"
  echo "lsb_current_ua = $&lsb_ua"
else
  echo "core_weights: the sweep stopped short"
end
.endc

.end
