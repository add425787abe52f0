* Vref+ buffer loop gain, output impedance and DC accuracy
.include spice/core.spice
.include bench/transformer.spice

* supplies and reference
vdda vdda 0 {vdd}
vref vref_src 0 {vref_in}

* loop broken at fb: L closes DC, C injects the test signal
rin1 vref_src vref1 1k
ibias1 vdda ibias1 10u
xopen vref1 fb1 vrefp1 ibias1 vdda 0 vref_buffer
lbreak1 vrefp1 fb1 1e6
cinject1 inject fb1 1
vinject inject 0 dc 0 ac 1
iload1 vrefp1 0 0

* closed loop, 1 A AC into vrefp for the output impedance
rin2 vref_src vref2 1k
ibias2 vdda ibias2 10u
xclosed vref2 vrefp2 vrefp2 ibias2 vdda 0 vref_buffer
iload2 vrefp2 0 0
itest2 0 vrefp2 dc 0 ac 1

* the same two, loaded by the core at a static code and the output transformer
rin3 vref_src vref3 1k
ibias3 vdda ibias3 10u
xopen_core vref3 fb3 vrefp3 ibias3 vdda 0 vref_buffer
lbreak3 vrefp3 fb3 1e6
cinject3 inject fb3 1
xcore3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18
+ vrefp3 outp3 outn3 vdda 0 core
xload3 outp3 outn3 transformer

rin4 vref_src vref4 1k
ibias4 vdda ibias4 10u
xclosed_core vref4 core4 vrefp4 ibias4 vdda 0 vref_buffer
vsense4 vrefp4 core4 0
itest4 0 core4 dc 0 ac 1
xcore4 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18
+ core4 outp4 outn4 vdda 0 core
xload4 outp4 outn4 transformer

* cell inputs from kit cells; a low select turns a cell on
vunary_on unary_on 0 0
vunary_off unary_off 0 {vdd}
vbinary binary 0 {vdd}
xinv0 unary_on 0 0 vdda vdda q0 sky130_fd_sc_hd__inv_2
xbuf0 unary_on 0 0 vdda vdda qb0 sky130_fd_sc_hd__buf_2
xinv1 unary_on 0 0 vdda vdda q1 sky130_fd_sc_hd__inv_2
xbuf1 unary_on 0 0 vdda vdda qb1 sky130_fd_sc_hd__buf_2
xinv2 unary_on 0 0 vdda vdda q2 sky130_fd_sc_hd__inv_2
xbuf2 unary_on 0 0 vdda vdda qb2 sky130_fd_sc_hd__buf_2
xinv3 unary_on 0 0 vdda vdda q3 sky130_fd_sc_hd__inv_2
xbuf3 unary_on 0 0 vdda vdda qb3 sky130_fd_sc_hd__buf_2
xinv4 unary_on 0 0 vdda vdda q4 sky130_fd_sc_hd__inv_2
xbuf4 unary_on 0 0 vdda vdda qb4 sky130_fd_sc_hd__buf_2
xinv5 unary_on 0 0 vdda vdda q5 sky130_fd_sc_hd__inv_2
xbuf5 unary_on 0 0 vdda vdda qb5 sky130_fd_sc_hd__buf_2
xinv6 unary_on 0 0 vdda vdda q6 sky130_fd_sc_hd__inv_2
xbuf6 unary_on 0 0 vdda vdda qb6 sky130_fd_sc_hd__buf_2
xinv7 unary_on 0 0 vdda vdda q7 sky130_fd_sc_hd__inv_2
xbuf7 unary_on 0 0 vdda vdda qb7 sky130_fd_sc_hd__buf_2
xinv8 unary_off 0 0 vdda vdda q8 sky130_fd_sc_hd__inv_2
xbuf8 unary_off 0 0 vdda vdda qb8 sky130_fd_sc_hd__buf_2
xinv9 unary_off 0 0 vdda vdda q9 sky130_fd_sc_hd__inv_2
xbuf9 unary_off 0 0 vdda vdda qb9 sky130_fd_sc_hd__buf_2
xinv10 unary_off 0 0 vdda vdda q10 sky130_fd_sc_hd__inv_2
xbuf10 unary_off 0 0 vdda vdda qb10 sky130_fd_sc_hd__buf_2
xinv11 unary_off 0 0 vdda vdda q11 sky130_fd_sc_hd__inv_2
xbuf11 unary_off 0 0 vdda vdda qb11 sky130_fd_sc_hd__buf_2
xinv12 unary_off 0 0 vdda vdda q12 sky130_fd_sc_hd__inv_2
xbuf12 unary_off 0 0 vdda vdda qb12 sky130_fd_sc_hd__buf_2
xinv13 unary_off 0 0 vdda vdda q13 sky130_fd_sc_hd__inv_2
xbuf13 unary_off 0 0 vdda vdda qb13 sky130_fd_sc_hd__buf_2
xinv14 unary_off 0 0 vdda vdda q14 sky130_fd_sc_hd__inv_2
xbuf14 unary_off 0 0 vdda vdda qb14 sky130_fd_sc_hd__buf_2
xinv15 binary 0 0 vdda vdda q15 sky130_fd_sc_hd__inv_2
xbuf15 binary 0 0 vdda vdda qb15 sky130_fd_sc_hd__buf_2
xinv16 binary 0 0 vdda vdda q16 sky130_fd_sc_hd__inv_2
xbuf16 binary 0 0 vdda vdda qb16 sky130_fd_sc_hd__buf_2
xinv17 binary 0 0 vdda vdda q17 sky130_fd_sc_hd__inv_2
xbuf17 binary 0 0 vdda vdda qb17 sky130_fd_sc_hd__buf_2
xinv18 binary 0 0 vdda vdda q18 sky130_fd_sc_hd__inv_2
xbuf18 binary 0 0 vdda vdda qb18 sky130_fd_sc_hd__buf_2

.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* DC error and output resistance from operating points. A swept DC falls into gmin stepping at
* every point, which the two cores make slow.
* The error is carried as text, so it is kept apart from vref_in to keep its digits, and in
* microvolts above -100 mV, because compose reads a minus sign as a subtraction.
set dc_error = ( )
set dc_in = ( )
foreach load 0 1 5 6 10 15 22
  let amps = $load * 1e-3
  alter @iload2[dc] = amps
  op
  let error = (v(vrefp2) - v(vref2)) * 1e6 + 1e5
  let in = v(vref2)
  set dc_error = ( $dc_error $&error )
  set dc_in = ( $dc_in $&in )
end
compose load values 0 1e-3 5e-3 6e-3 10e-3 15e-3 22e-3
compose error values $dc_error
compose vref_in values $dc_in
let vrefp = vref_in + (error - 1e5) * 1e-6
setscale load
wrdata vref_dc.txt vrefp vref_in

foreach load 0 1 5 10 15
  let amps = $load * 1e-3
  alter @iload1[dc] = amps
  alter @iload2[dc] = amps
  ac dec 20 1 1g
  wrdata loop_{$load}ma.txt v(vrefp1) v(fb1) v(vrefp2)
end

* core at midscale (cells 0 to 7 on), then at code 0 (every cell off)
foreach code 128 0
  if $code = 0
    alter @vunary_on[dc] = supply
  end
  op
  let core_ma = 1e3 * i(vsense4)
  echo "core_code = $code"
  echo "core_load_ma = $&core_ma"
  ac dec 20 1 1g
  wrdata loop_code{$code}.txt v(vrefp3) v(fb3) v(vrefp4)
end
.endc
.end
