* Himix static linearity over all 256 codes

.include spice/core.spice

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* Vref+ buffer
vref_src vref_src 0 {vref_in}
rvref_src vref_src vref_in 1k
ibias vdda ibias 10u
xvref vref_in vrefp vrefp ibias vdda 0 vref_buffer

* Code schedule. We sweep the codes in a transient because DC Newton does not converge at
* most points with the Vref+ loop closed, and falls into gmin stepping. A loose truncation
* tolerance pins the steps at 1 us, and every hold lasts six of them, so the sampled point is
* the settled DC solution. The staircase is a function of time because source breakpoints
* would cut the steps at every code. Device bypass skips the idle drivers, which saves about a
* third of the run and moves no sampled voltage by more than a microvolt.
.param codes = 256
.param hold = 6u
.param lead = 7.1u
.param rise = 0.1u
.option trtol = 1e6 bypass = 1
.csparam codes = {codes}
.csparam hold = {hold}

* Step count, up by one at lead + n * hold. The codes rise from 0 to 255 twice, first with
* the test current at -0.25 mA and then at +0.25 mA, with code 0 held for two steps between.
* Both passes step into every code from the one below, so the small residue of Vref+ settling
* is the same in both and cancels in the output resistance. Code 0 is first held for one more
* hold from the operating point, which is not sampled, because at ff, -40 C, 1.98 V the
* operating point leaves Vref+ 43 mV low.
bsteps steps 0 v = floor((time - lead) / hold)
+ + min(max(((time - lead) / hold - floor((time - lead) / hold)) * hold / rise, 0), 1)
bcode code 0 v = max(v(steps), 0) - codes * min(max(v(steps) - codes + 1, 0), 1) - min(max(v(steps) - codes, 0), 1)

* Code to cell inputs, low turns a cell on. Each input ramps over a quarter code either side
* of its switching point, so that it is at a rail at every whole code.
bd0 d0 0 v = v(vddd) * (1 - min(max(2 * (v(code) - 15.5) + 0.5, 0), 1))
bd1 d1 0 v = v(vddd) * (1 - min(max(2 * (v(code) - 31.5) + 0.5, 0), 1))
bd2 d2 0 v = v(vddd) * (1 - min(max(2 * (v(code) - 47.5) + 0.5, 0), 1))
bd3 d3 0 v = v(vddd) * (1 - min(max(2 * (v(code) - 63.5) + 0.5, 0), 1))
bd4 d4 0 v = v(vddd) * (1 - min(max(2 * (v(code) - 79.5) + 0.5, 0), 1))
bd5 d5 0 v = v(vddd) * (1 - min(max(2 * (v(code) - 95.5) + 0.5, 0), 1))
bd6 d6 0 v = v(vddd) * (1 - min(max(2 * (v(code) - 111.5) + 0.5, 0), 1))
bd7 d7 0 v = v(vddd) * (1 - min(max(2 * (v(code) - 127.5) + 0.5, 0), 1))
bd8 d8 0 v = v(vddd) * (1 - min(max(2 * (v(code) - 143.5) + 0.5, 0), 1))
bd9 d9 0 v = v(vddd) * (1 - min(max(2 * (v(code) - 159.5) + 0.5, 0), 1))
bd10 d10 0 v = v(vddd) * (1 - min(max(2 * (v(code) - 175.5) + 0.5, 0), 1))
bd11 d11 0 v = v(vddd) * (1 - min(max(2 * (v(code) - 191.5) + 0.5, 0), 1))
bd12 d12 0 v = v(vddd) * (1 - min(max(2 * (v(code) - 207.5) + 0.5, 0), 1))
bd13 d13 0 v = v(vddd) * (1 - min(max(2 * (v(code) - 223.5) + 0.5, 0), 1))
bd14 d14 0 v = v(vddd) * (1 - min(max(2 * (v(code) - 239.5) + 0.5, 0), 1))
bd15 d15 0 v = v(vddd) * (1 - min(max(2 * ((v(code) + 0.5 - 16 * floor((v(code) + 0.5) / 16)) - 8) + 0.5, 0), 1)
+ + min(max(2 * ((v(code) + 0.5 - 16 * floor((v(code) + 0.5) / 16)) - 16) + 0.5, 0), 1) - min(max(0.5 - 2 * (v(code) + 0.5 - 16 * floor((v(code) + 0.5) / 16)), 0), 1))
bd16 d16 0 v = v(vddd) * (1 - min(max(2 * ((v(code) + 0.5 - 8 * floor((v(code) + 0.5) / 8)) - 4) + 0.5, 0), 1)
+ + min(max(2 * ((v(code) + 0.5 - 8 * floor((v(code) + 0.5) / 8)) - 8) + 0.5, 0), 1) - min(max(0.5 - 2 * (v(code) + 0.5 - 8 * floor((v(code) + 0.5) / 8)), 0), 1))
bd17 d17 0 v = v(vddd) * (1 - min(max(2 * ((v(code) + 0.5 - 4 * floor((v(code) + 0.5) / 4)) - 2) + 0.5, 0), 1)
+ + min(max(2 * ((v(code) + 0.5 - 4 * floor((v(code) + 0.5) / 4)) - 4) + 0.5, 0), 1) - min(max(0.5 - 2 * (v(code) + 0.5 - 4 * floor((v(code) + 0.5) / 4)), 0), 1))
bd18 d18 0 v = v(vddd) * (1 - min(max(2 * ((v(code) + 0.5 - 2 * floor((v(code) + 0.5) / 2)) - 1) + 0.5, 0), 1)
+ + min(max(2 * ((v(code) + 0.5 - 2 * floor((v(code) + 0.5) / 2)) - 2) + 0.5, 0), 1) - min(max(0.5 - 2 * (v(code) + 0.5 - 2 * floor((v(code) + 0.5) / 2)), 0), 1))

* Kit drivers on q and q_b
xinv0 d0 0 0 vddd vddd q0 sky130_fd_sc_hd__inv_1
xbuf0 d0 0 0 vddd vddd qb0 sky130_fd_sc_hd__buf_1
xinv1 d1 0 0 vddd vddd q1 sky130_fd_sc_hd__inv_1
xbuf1 d1 0 0 vddd vddd qb1 sky130_fd_sc_hd__buf_1
xinv2 d2 0 0 vddd vddd q2 sky130_fd_sc_hd__inv_1
xbuf2 d2 0 0 vddd vddd qb2 sky130_fd_sc_hd__buf_1
xinv3 d3 0 0 vddd vddd q3 sky130_fd_sc_hd__inv_1
xbuf3 d3 0 0 vddd vddd qb3 sky130_fd_sc_hd__buf_1
xinv4 d4 0 0 vddd vddd q4 sky130_fd_sc_hd__inv_1
xbuf4 d4 0 0 vddd vddd qb4 sky130_fd_sc_hd__buf_1
xinv5 d5 0 0 vddd vddd q5 sky130_fd_sc_hd__inv_1
xbuf5 d5 0 0 vddd vddd qb5 sky130_fd_sc_hd__buf_1
xinv6 d6 0 0 vddd vddd q6 sky130_fd_sc_hd__inv_1
xbuf6 d6 0 0 vddd vddd qb6 sky130_fd_sc_hd__buf_1
xinv7 d7 0 0 vddd vddd q7 sky130_fd_sc_hd__inv_1
xbuf7 d7 0 0 vddd vddd qb7 sky130_fd_sc_hd__buf_1
xinv8 d8 0 0 vddd vddd q8 sky130_fd_sc_hd__inv_1
xbuf8 d8 0 0 vddd vddd qb8 sky130_fd_sc_hd__buf_1
xinv9 d9 0 0 vddd vddd q9 sky130_fd_sc_hd__inv_1
xbuf9 d9 0 0 vddd vddd qb9 sky130_fd_sc_hd__buf_1
xinv10 d10 0 0 vddd vddd q10 sky130_fd_sc_hd__inv_1
xbuf10 d10 0 0 vddd vddd qb10 sky130_fd_sc_hd__buf_1
xinv11 d11 0 0 vddd vddd q11 sky130_fd_sc_hd__inv_1
xbuf11 d11 0 0 vddd vddd qb11 sky130_fd_sc_hd__buf_1
xinv12 d12 0 0 vddd vddd q12 sky130_fd_sc_hd__inv_1
xbuf12 d12 0 0 vddd vddd qb12 sky130_fd_sc_hd__buf_1
xinv13 d13 0 0 vddd vddd q13 sky130_fd_sc_hd__inv_1
xbuf13 d13 0 0 vddd vddd qb13 sky130_fd_sc_hd__buf_1
xinv14 d14 0 0 vddd vddd q14 sky130_fd_sc_hd__inv_1
xbuf14 d14 0 0 vddd vddd qb14 sky130_fd_sc_hd__buf_1
xinv15 d15 0 0 vddd vddd q15 sky130_fd_sc_hd__inv_1
xbuf15 d15 0 0 vddd vddd qb15 sky130_fd_sc_hd__buf_1
xinv16 d16 0 0 vddd vddd q16 sky130_fd_sc_hd__inv_1
xbuf16 d16 0 0 vddd vddd qb16 sky130_fd_sc_hd__buf_1
xinv17 d17 0 0 vddd vddd q17 sky130_fd_sc_hd__inv_1
xbuf17 d17 0 0 vddd vddd qb17 sky130_fd_sc_hd__buf_1
xinv18 d18 0 0 vddd vddd q18 sky130_fd_sc_hd__inv_1
xbuf18 d18 0 0 vddd vddd qb18 sky130_fd_sc_hd__buf_1

xcore q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18
+ vrefp outp outn vdda 0 core

* Load, with the transformer shorting DC
rload outp outn 100

* Test current into outp for the output resistance, two values 0.5 mA apart at every code.
* Their mean is the output at zero current, exact to second order.
bprobe outn outp i = -0.25m + 0.5m * min(max(v(steps) - codes + 1, 0), 1)

.control
let samples = 2 * codes + 2
let tstop = (samples - 1) * hold
save outp outn vrefp code
* one printed point at the end of every hold; the first, at the operating point, is not used
tran $&hold $&tstop 0 1u

* Settled values at the end of every hold
linearize v(outp) v(outn) v(vrefp) v(code)
let vout = v(outp) - v(outn)
let vref = v(vrefp)
let step_code = v(code)

* First pass at -0.25 mA, second at +0.25 mA
let code = vector(codes)
let vdiff = vector(codes)
let rpins = vector(codes)
let vrefp = vector(codes)
let index = 0
while index < codes
  let low = index + 1
  let high = index + codes + 2
  let code[index] = (step_code[low] + step_code[high]) / 2
  let vdiff[index] = (vout[low] + vout[high]) / 2
  let rpins[index] = (vout[high] - vout[low]) / 0.5m
  let vrefp[index] = (vref[low] + vref[high]) / 2
  let index = index + 1
end
setscale code
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata static_codes.txt vdiff rpins vrefp
.endc

.end
