* Vref+ buffer loop gain, output impedance and DC accuracy

* supplies and reference
vdda vdda 0 {vdd}
vref vref_src 0 {vref_in}

* loop broken at fb: L closes DC, C injects the test signal
rin1 vref_src vref1 1k
ibias1 vdda ibias1 10u
xopen vref1 fb1 vrefp1 ibias1 vdda 0 vref_buffer
lbreak vrefp1 fb1 1e6
cinject inject fb1 1
vinject inject 0 dc 0 ac 1
iload1 vrefp1 0 0

* closed loop, 1 A AC into vrefp for the output impedance
rin2 vref_src vref2 1k
ibias2 vdda ibias2 10u
xclosed vref2 vrefp2 vrefp2 ibias2 vdda 0 vref_buffer
iload2 vrefp2 0 0
itest 0 vrefp2 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

dc iload2 0 22m 0.5m
wrdata vref_dc.txt v(vrefp2) v(vref2)

foreach load 0 1 5 10 15
  let amps = $load * 1e-3
  alter @iload1[dc] = amps
  alter @iload2[dc] = amps
  ac dec 20 1 1g
  wrdata loop_{$load}ma.txt v(vrefp1) v(fb1) v(vrefp2)
end
.endc
.end
