* Himix switch drivers of the five weights into their units

.include spice/core.spice
.include bench/transformer.spice

* Supplies, one sense source for each weight
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vvrefp vrefp 0 {vref_in}
vsupply16 vdda vdda16 0
vsupply8 vdda vdda8 0
vsupply4 vdda vdda4 0
vsupply2 vdda vdda2 0
vsupply1 vdda vdda1 0
vreference16 vrefp vrefp16 0
vreference8 vrefp vrefp8 0
vreference4 vrefp vrefp4 0
vreference2 vrefp vrefp2 0
vreference1 vrefp vrefp1 0

* Mixing-mode edges: q toggles every half period
.param period = 2.5n
vdata data_src 0 pulse(0 {vdd} 0.4n 100p 100p {period / 2 - 100p} {period})
vdata_b data_b_src 0 pulse({vdd} 0 0.4n 100p 100p {period / 2 - 100p} {period})
rdata data_src data_in 50
rdata_b data_b_src data_b_in 50
xbuffer data_in 0 0 vddd vddd select_b sky130_fd_sc_hd__inv_4
xbuffer_b data_b_in 0 0 vddd vddd select sky130_fd_sc_hd__inv_4

* Output stage of a cell, as drawn there, driving q through its wire
.subckt cell_output select q vddd vss
xselector select 0 0 vddd vddd middle sky130_fd_sc_hd__inv_2
xpull_up q middle vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xpull_down q middle vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
cwire q vss 20f
.ends cell_output

* Weights, each on its own units, with current sense at the switch nodes
xq16 select_b q16 vddd 0 cell_output
xqb16 select qb16 vddd 0 cell_output
xdriver16 q16 qb16 vrefp16 swp16 swn16 vdda16 0 switch_driver_w16
vsense_p16 swp16 unitp16 0
vsense_n16 swn16 unitn16 0
xunits_p16 unitp16 outp 0 resistor_x16
xunits_n16 unitn16 outn 0 resistor_x16

xq8 select_b q8 vddd 0 cell_output
xqb8 select qb8 vddd 0 cell_output
xdriver8 q8 qb8 vrefp8 swp8 swn8 vdda8 0 switch_driver_w8
vsense_p8 swp8 unitp8 0
vsense_n8 swn8 unitn8 0
xunits_p8 unitp8 outp 0 resistor_x8
xunits_n8 unitn8 outn 0 resistor_x8

xq4 select_b q4 vddd 0 cell_output
xqb4 select qb4 vddd 0 cell_output
xdriver4 q4 qb4 vrefp4 swp4 swn4 vdda4 0 switch_driver_w4
vsense_p4 swp4 unitp4 0
vsense_n4 swn4 unitn4 0
xunits_p4 unitp4 outp 0 resistor_x4
xunits_n4 unitn4 outn 0 resistor_x4

xq2 select_b q2 vddd 0 cell_output
xqb2 select qb2 vddd 0 cell_output
xdriver2 q2 qb2 vrefp2 swp2 swn2 vdda2 0 switch_driver_w2
vsense_p2 swp2 unitp2 0
vsense_n2 swn2 unitn2 0
xunits_p2 unitp2 outp 0 resistor_x2
xunits_n2 unitn2 outn 0 resistor_x2

xq1 select_b q1 vddd 0 cell_output
xqb1 select qb1 vddd 0 cell_output
xdriver1 q1 qb1 vrefp1 swp1 swn1 vdda1 0 switch_driver_w1
vsense_p1 swp1 unitp1 0
vsense_n1 swn1 unitn1 0
xunits_p1 unitp1 outp 0 unit_resistor
xunits_n1 unitn1 outn 0 unit_resistor

* Rest of the network at midscale: the other 14 unary cells, seven on Vref+ and seven on
* ground a side. Their switches are left out because they never move here.
xrest_p_high vrefp outp 0 rest_of_side
xrest_p_low 0 outp 0 rest_of_side
xrest_n_high vrefp outn 0 rest_of_side
xrest_n_low 0 outn 0 rest_of_side
.subckt rest_of_side top bottom vss
x1 top bottom vss resistor_x16
x2 top bottom vss resistor_x16
x3 top bottom vss resistor_x16
x4 top bottom vss resistor_x16
x5 top bottom vss resistor_x16
x6 top bottom vss resistor_x16
x7 top bottom vss resistor_x16
.ends rest_of_side

* Output pins and load
cwire_outp outp 0 300f
cwire_outn outn 0 300f
xload outp outn transformer

.csparam supply = {vdd}
.csparam reference = {vref_in}
.csparam period = {period}

.control
set num_threads=1
let tstop = 0.4e-9 + 4 * period
save q16 qb16 q8 qb8 q4 qb4 q2 qb2 q1 qb1
+ swp16 swn16 swp8 swn8 swp4 swn4 swp2 swn2 swp1 swn1
+ unitp16 unitn16 unitp8 unitn8 unitp4 unitn4 unitp2 unitn2 unitp1 unitn1 outp outn
+ xdriver16.gate_p xdriver16.gate_n xdriver8.gate_p xdriver8.gate_n xdriver4.gate_p xdriver4.gate_n
+ xdriver2.gate_p xdriver2.gate_n xdriver1.gate_p xdriver1.gate_n
+ vsense_p16#branch vsense_n16#branch vsense_p8#branch vsense_n8#branch vsense_p4#branch
+ vsense_n4#branch vsense_p2#branch vsense_n2#branch vsense_p1#branch vsense_n1#branch
+ vsupply16#branch vsupply8#branch vsupply4#branch vsupply2#branch vsupply1#branch
+ vreference16#branch vreference8#branch vreference4#branch vreference2#branch vreference1#branch
tran 1p $&tstop 0 2p

* Thresholds and the measured window, the third and fourth periods
let half = supply / 2
let middle = reference / 2
let low = 0.2 * supply
let high = 0.8 * supply
let from = 0.4e-9 + 2 * period
let to = from + 2 * period

* A failed meas keeps its old value, so every result starts at a mark that no figure can
* reach, and a weight counts only when none of its results still holds the mark.
let mark = 1e30
let measured = 0
let ron_pct_worst = 0
let match_worst = 0
let gate_worst = 0
let rise_fall_worst = 0
let power_set = 0
let charge_set = 0
let switching_set = 0

foreach w 16 8 4 2 1
  foreach name tqr_ tqf_ tbr_ tbf_ tpr_ tpf_ tnr_ tnf_ gpf_ gpr_ gnf_ gnr_ vpon_ upon_ opon_ ipon_ vnon_ unon_ onon_ inon_ vpoff_ upoff_ opoff_ ipoff_ vnoff_ unoff_ onoff_ inoff_ idd_ iref_ pout_ inet_
    let $name$w = mark
  end

  * q and q_b edges
  meas tran tqr_$w when v(q$w)=$&half rise=1 td=$&from
  meas tran tqf_$w when v(q$w)=$&half fall=1 td=$&from
  meas tran tbr_$w when v(qb$w)=$&half rise=1 td=$&from
  meas tran tbf_$w when v(qb$w)=$&half fall=1 td=$&from

  * switch nodes, swp after q and swn after q_b
  meas tran tpr_$w when v(swp$w)=$&middle rise=1 td=tqr_$w
  meas tran tpf_$w when v(swp$w)=$&middle fall=1 td=tqf_$w
  meas tran tnr_$w when v(swn$w)=$&middle rise=1 td=tbr_$w
  meas tran tnf_$w when v(swn$w)=$&middle fall=1 td=tbf_$w

  * switch gates, 20 to 80 %; a gate falls when its input rises
  meas tran gpf_$w trig v(xdriver{$w}.gate_p) val=$&high fall=1 td=tqr_$w targ v(xdriver{$w}.gate_p) val=$&low fall=1 td=tqr_$w
  meas tran gpr_$w trig v(xdriver{$w}.gate_p) val=$&low rise=1 td=tqf_$w targ v(xdriver{$w}.gate_p) val=$&high rise=1 td=tqf_$w
  meas tran gnf_$w trig v(xdriver{$w}.gate_n) val=$&high fall=1 td=tbr_$w targ v(xdriver{$w}.gate_n) val=$&low fall=1 td=tbr_$w
  meas tran gnr_$w trig v(xdriver{$w}.gate_n) val=$&low rise=1 td=tbf_$w targ v(xdriver{$w}.gate_n) val=$&high rise=1 td=tbf_$w

  * settled levels late in each half period; q high puts swp on Vref+ and swn on ground
  let ton = tqr_$w + 0.45 * period
  meas tran vpon_$w find v(swp$w) at=$&ton
  meas tran upon_$w find v(unitp$w) at=$&ton
  meas tran opon_$w find v(outp) at=$&ton
  meas tran ipon_$w find i(vsense_p$w) at=$&ton
  meas tran vnon_$w find v(swn$w) at=$&ton
  meas tran unon_$w find v(unitn$w) at=$&ton
  meas tran onon_$w find v(outn) at=$&ton
  meas tran inon_$w find i(vsense_n$w) at=$&ton
  let toff = tqf_$w + 0.45 * period
  meas tran vpoff_$w find v(swp$w) at=$&toff
  meas tran upoff_$w find v(unitp$w) at=$&toff
  meas tran opoff_$w find v(outp) at=$&toff
  meas tran ipoff_$w find i(vsense_p$w) at=$&toff
  meas tran vnoff_$w find v(swn$w) at=$&toff
  meas tran unoff_$w find v(unitn$w) at=$&toff
  meas tran onoff_$w find v(outn) at=$&toff
  meas tran inoff_$w find i(vsense_n$w) at=$&toff

  * supplies over two periods, and what the switch nodes hand on to the units
  let delivered = v(swp$w) * i(vsense_p$w) + v(swn$w) * i(vsense_n$w)
  let network = (i(vsense_p$w) + abs(i(vsense_p$w)) + i(vsense_n$w) + abs(i(vsense_n$w))) / 2
  meas tran idd_$w avg i(vsupply$w) from=$&from to=$&to
  meas tran iref_$w avg i(vreference$w) from=$&from to=$&to
  meas tran pout_$w avg delivered from=$&from to=$&to
  meas tran inet_$w avg network from=$&from to=$&to

  let complete = 1
  foreach name tqr_ tqf_ tbr_ tbf_ tpr_ tpf_ tnr_ tnf_ gpf_ gpr_ gnf_ gnr_ vpon_ upon_ opon_ ipon_ vnon_ unon_ onon_ inon_ vpoff_ upoff_ opoff_ ipoff_ vnoff_ unoff_ onoff_ inoff_ idd_ iref_ pout_ inet_
    if $name$w >= mark
      let complete = 0
    end
  end
  let measured = measured + complete

  * delays, and rise against fall on each side
  let delay_p_rise_ps_w$w = 1e12 * (tpr_$w - tqr_$w)
  let delay_p_fall_ps_w$w = 1e12 * (tpf_$w - tqf_$w)
  let delay_n_rise_ps_w$w = 1e12 * (tnr_$w - tbr_$w)
  let delay_n_fall_ps_w$w = 1e12 * (tnf_$w - tbf_$w)
  let rise_fall_ps_w$w = abs(delay_p_rise_ps_w$w - delay_p_fall_ps_w$w)
  if abs(delay_n_rise_ps_w$w - delay_n_fall_ps_w$w) > rise_fall_ps_w$w
    let rise_fall_ps_w$w = abs(delay_n_rise_ps_w$w - delay_n_fall_ps_w$w)
  end

  * gate edges, the slower of the two gates
  let gate_fall_ps_w$w = 1e12 * gpf_$w
  if gnf_$w > gpf_$w
    let gate_fall_ps_w$w = 1e12 * gnf_$w
  end
  let gate_rise_ps_w$w = 1e12 * gpr_$w
  if gnr_$w > gpr_$w
    let gate_rise_ps_w$w = 1e12 * gnr_$w
  end

  * on-resistance of each switch, against the units it drives
  let pfet_p = (reference - vpon_$w) / ipon_$w
  let nfet_n = vnon_$w / (-inon_$w)
  let nfet_p = vpoff_$w / (-ipoff_$w)
  let pfet_n = (reference - vnoff_$w) / inoff_$w
  let units_ohm_w$w = ((upon_$w - opon_$w) / ipon_$w + (onon_$w - unon_$w) / (-inon_$w)) / 2
  let ron_p_ohm_w$w = pfet_p
  if pfet_n > pfet_p
    let ron_p_ohm_w$w = pfet_n
  end
  let ron_n_ohm_w$w = nfet_p
  if nfet_n > nfet_p
    let ron_n_ohm_w$w = nfet_n
  end
  let ron_p_pct_w$w = 100 * ron_p_ohm_w$w / units_ohm_w$w
  let ron_n_pct_w$w = 100 * ron_n_ohm_w$w / units_ohm_w$w

  * P against N on each side, as a share of their mean
  let match_pct_w$w = 200 * abs(pfet_p - nfet_p) / (pfet_p + nfet_p)
  if 200 * abs(pfet_n - nfet_n) / (pfet_n + nfet_n) > match_pct_w$w
    let match_pct_w$w = 200 * abs(pfet_n - nfet_n) / (pfet_n + nfet_n)
  end

  * power dissipated in the driver
  let power_mw_w$w = 1e3 * (supply * idd_$w + reference * iref_$w - pout_$w)
  let count = 1
  if $w = 16
    let count = 15
  end
  let power_set = power_set + count * power_mw_w$w
  let charge_set = charge_set + count * idd_$w * period
  let switching_set = switching_set + count * (iref_$w - inet_$w)

  print ron_p_ohm_w$w ron_n_ohm_w$w units_ohm_w$w ron_p_pct_w$w ron_n_pct_w$w match_pct_w$w
  print delay_p_rise_ps_w$w delay_p_fall_ps_w$w delay_n_rise_ps_w$w delay_n_fall_ps_w$w rise_fall_ps_w$w
  print gate_rise_ps_w$w gate_fall_ps_w$w power_mw_w$w

  * worst across weights
  if ron_p_pct_w$w > ron_pct_worst
    let ron_pct_worst = ron_p_pct_w$w
  end
  if ron_n_pct_w$w > ron_pct_worst
    let ron_pct_worst = ron_n_pct_w$w
  end
  if match_pct_w$w > match_worst
    let match_worst = match_pct_w$w
  end
  if gate_rise_ps_w$w > gate_worst
    let gate_worst = gate_rise_ps_w$w
  end
  if gate_fall_ps_w$w > gate_worst
    let gate_worst = gate_fall_ps_w$w
  end
  if rise_fall_ps_w$w > rise_fall_worst
    let rise_fall_worst = rise_fall_ps_w$w
  end
  if $w = 16
    let pr_low = delay_p_rise_ps_w$w
    let pr_high = delay_p_rise_ps_w$w
    let pf_low = delay_p_fall_ps_w$w
    let pf_high = delay_p_fall_ps_w$w
    let nr_low = delay_n_rise_ps_w$w
    let nr_high = delay_n_rise_ps_w$w
    let nf_low = delay_n_fall_ps_w$w
    let nf_high = delay_n_fall_ps_w$w
  end
  if delay_p_rise_ps_w$w < pr_low
    let pr_low = delay_p_rise_ps_w$w
  end
  if delay_p_rise_ps_w$w > pr_high
    let pr_high = delay_p_rise_ps_w$w
  end
  if delay_p_fall_ps_w$w < pf_low
    let pf_low = delay_p_fall_ps_w$w
  end
  if delay_p_fall_ps_w$w > pf_high
    let pf_high = delay_p_fall_ps_w$w
  end
  if delay_n_rise_ps_w$w < nr_low
    let nr_low = delay_n_rise_ps_w$w
  end
  if delay_n_rise_ps_w$w > nr_high
    let nr_high = delay_n_rise_ps_w$w
  end
  if delay_n_fall_ps_w$w < nf_low
    let nf_low = delay_n_fall_ps_w$w
  end
  if delay_n_fall_ps_w$w > nf_high
    let nf_high = delay_n_fall_ps_w$w
  end
end

* Figures of the set, printed only when all five weights were measured
if measured = 5
  let switch_ron_pct = ron_pct_worst
  let switch_match_pct = match_worst
  let switch_gate_edge_ps = gate_worst
  let driver_rise_fall_ps = rise_fall_worst
  let delay_p_rise_span_ps = pr_high - pr_low
  let delay_p_fall_span_ps = pf_high - pf_low
  let delay_n_rise_span_ps = nr_high - nr_low
  let delay_n_fall_span_ps = nf_high - nf_low
  let driver_delay_span_ps = delay_p_rise_span_ps
  if delay_p_fall_span_ps > driver_delay_span_ps
    let driver_delay_span_ps = delay_p_fall_span_ps
  end
  if delay_n_rise_span_ps > driver_delay_span_ps
    let driver_delay_span_ps = delay_n_rise_span_ps
  end
  if delay_n_fall_span_ps > driver_delay_span_ps
    let driver_delay_span_ps = delay_n_fall_span_ps
  end
  print switch_ron_pct switch_match_pct switch_gate_edge_ps driver_rise_fall_ps
  print delay_p_rise_span_ps delay_p_fall_span_ps delay_n_rise_span_ps delay_n_fall_span_ps driver_delay_span_ps

  * 15 unary drivers and the four binary ones, every cell toggling each half period
  let driver_power_mw = power_set
  let gate_cap_per_unit_ff = 1e15 * charge_set / supply / 510
  let vrefp_switching_ma = 1e3 * switching_set
  print driver_power_mw gate_cap_per_unit_ff vrefp_switching_ma
else
  echo "driver: a measure failed, so the figures of the set are not printed"
end
.endc

.end
