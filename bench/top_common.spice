* Whole-circuit bench around himix, shared by the baseband and mixing decks
.include spice/himix.spice
.include build/decoder/decoder.spice
.include bench/transformer.spice

* supplies; the bench's own drivers run from vbench so that their power is not counted
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* clock from a 50 ohm source with 100 ps edges, high at the start so that latch A holds
vclk clk_source 0 pulse({vdd} 0 1.25n 100p 100p 1.15n 2.5n)
rclk clk_source clk_in 50

* reference through 1 kohm, bias current into the chip
vref vref_source 0 {vref_in}
rref vref_source vref_in 1k
ibias vdda ibias 10u

* code bits, reset and mode through kit buffers
vmode mode_source 0 {mode_level}
xdrive0 code0_source 0 0 vbench vbench code0 sky130_fd_sc_hd__buf_2
xdrive1 code1_source 0 0 vbench vbench code1 sky130_fd_sc_hd__buf_2
xdrive2 code2_source 0 0 vbench vbench code2 sky130_fd_sc_hd__buf_2
xdrive3 code3_source 0 0 vbench vbench code3 sky130_fd_sc_hd__buf_2
xdrive4 code4_source 0 0 vbench vbench code4 sky130_fd_sc_hd__buf_2
xdrive5 code5_source 0 0 vbench vbench code5 sky130_fd_sc_hd__buf_2
xdrive6 code6_source 0 0 vbench vbench code6 sky130_fd_sc_hd__buf_2
xdrive7 code7_source 0 0 vbench vbench code7 sky130_fd_sc_hd__buf_2
xdrive_rst rst_n_source 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xdrive_mode mode_source 0 0 vbench vbench mode sky130_fd_sc_hd__buf_2

xdut code0 code1 code2 code3 code4 code5 code6 code7 rst_n clk_in mode vref_in ibias outp outn vdda vddd 0 himix
xload outp outn transformer

* Vref+ at the record's mean load from the start. At the operating point every latch A holds
* midscale and the transformer shorts the pins, so the network loads Vref+ by more than the
* running record does, and the drivers do not switch. Until midscale leaves the outputs (10 ns)
* a common-mode current into the pins takes the difference away, so the loop starts where the
* record keeps it. The current has one level at the operating point and another once the cells
* switch (from the first clock edge in mixing mode). Both are set from a first guess
* (load_fraction, the record's mean network current over Vref / (4 Rcm)) and a short pre-run of
* the record at this corner.
.param iwarm=0 iwarm_run=0
.param solver_reltol=2e-3 max_step=10p warmup_periods=24 prerun=1
.csparam load_fraction={load_fraction}
.csparam supply={vdd}
.csparam solver_reltol={solver_reltol}
.csparam max_step={max_step}
.csparam warmup_periods={warmup_periods}
.csparam prerun={prerun}
.csparam tone={tone}
.csparam period=2.5e-9
* the decap at this corner by the kit's MIM model: 2 x 576 units of 30 x 30 um in the Vref+
* buffer, each the corner's density times its sides grown by the corner's dw (2.09 nF at tt)
.csparam decap={1152 * sw_cap_mim_ca * (30 + sw_cap_mim_dw * 1e6) * (30 + sw_cap_mim_dw * 1e6)}
iwarm_p 0 outp pwl(0 {iwarm} 1.2n {iwarm} 1.4n {iwarm_run} 10.2n {iwarm_run} 10.4n 0)
iwarm_n 0 outn pwl(0 {iwarm} 1.2n {iwarm} 1.4n {iwarm_run} 10.2n {iwarm_run} 10.4n 0)
* midscale everywhere at the operating point: latch A of every cell and the master latch of
* every decoder register, which hold while the clock is high
.ic v(xdut.xcells.xcell0.sa)={vdd} v(xdut.xcells.xcell1.sa)={vdd} v(xdut.xcells.xcell2.sa)={vdd} v(xdut.xcells.xcell3.sa)={vdd}
+ v(xdut.xcells.xcell4.sa)={vdd} v(xdut.xcells.xcell5.sa)={vdd} v(xdut.xcells.xcell6.sa)={vdd} v(xdut.xcells.xcell7.sa)={vdd}
+ v(xdut.xcells.xcell8.sa)=0 v(xdut.xcells.xcell9.sa)=0 v(xdut.xcells.xcell10.sa)=0 v(xdut.xcells.xcell11.sa)=0
+ v(xdut.xcells.xcell12.sa)=0 v(xdut.xcells.xcell13.sa)=0 v(xdut.xcells.xcell14.sa)=0 v(xdut.xcells.xcell15.sa)=0
+ v(xdut.xcells.xcell16.sa)=0 v(xdut.xcells.xcell17.sa)=0 v(xdut.xcells.xcell18.sa)=0
.ic v(xdut.xdecoder.xsample0.a_634_159#)=0 v(xdut.xdecoder.xsample1.a_634_159#)=0
+ v(xdut.xdecoder.xsample2.a_634_159#)=0 v(xdut.xdecoder.xsample3.a_634_159#)=0
+ v(xdut.xdecoder.xsample4.a_634_159#)=0 v(xdut.xdecoder.xsample5.a_634_159#)=0
+ v(xdut.xdecoder.xsample6.a_634_159#)=0 v(xdut.xdecoder.xsample7.a_634_159#)={vdd}
+ v(xdut.xdecoder.xunary0.a_634_159#)={vdd} v(xdut.xdecoder.xunary1.a_634_159#)={vdd}
+ v(xdut.xdecoder.xunary2.a_634_159#)={vdd} v(xdut.xdecoder.xunary3.a_634_159#)={vdd}
+ v(xdut.xdecoder.xunary4.a_634_159#)={vdd} v(xdut.xdecoder.xunary5.a_634_159#)={vdd}
+ v(xdut.xdecoder.xunary6.a_634_159#)={vdd} v(xdut.xdecoder.xunary7.a_634_159#)={vdd}
+ v(xdut.xdecoder.xunary8.a_634_159#)=0 v(xdut.xdecoder.xunary9.a_634_159#)=0
+ v(xdut.xdecoder.xunary10.a_634_159#)=0 v(xdut.xdecoder.xunary11.a_634_159#)=0
+ v(xdut.xdecoder.xunary12.a_634_159#)=0 v(xdut.xdecoder.xunary13.a_634_159#)=0
+ v(xdut.xdecoder.xunary14.a_634_159#)=0 v(xdut.xdecoder.xbinary0.a_634_159#)=0
+ v(xdut.xdecoder.xbinary1.a_634_159#)=0 v(xdut.xdecoder.xbinary2.a_634_159#)=0
+ v(xdut.xdecoder.xbinary3.a_634_159#)=0

* KLU, reltol 2e-3 and a 10 ps step cap, chosen by make convergence against reltol 1e-4 and 5 ps
.option klu
.save v(outp) v(outn) v(xdut.vrefp) v(xdut.xvref.gate) i(vdda) i(vddd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* reset restores the deck's options, so the solver setting follows every reset
option reltol = $&solver_reltol

* Network seen from the pins and the pass gate's slope, by two common-mode currents. Each point
* is the start of a 1 ps transient, because a plain operating point ignores the .ic above and
* can leave the latches and registers anywhere.
tran 1p 1p
let common = (v(outp)[0] + v(outn)[0]) / 2
let level = v(xdut.vrefp)[0]
let gate = v(xdut.xvref.gate)[0]
set first = "$&common"
set vref = "$&level"
set gate_first = "$&gate"
alterparam iwarm = 1m
reset
option reltol = $&solver_reltol
tran 1p 1p
let common = (v(outp)[0] + v(outn)[0]) / 2
let rcm = (common - $first) / 2m
let network = $first * ($vref - $first) / ($vref * rcm)
set network = "$&network"
let gate_slope = (v(xdut.xvref.gate)[0] - $gate_first) / 1m
set gate_slope = "$&gate_slope"
* network current saved by each ampere of warm-up current
let load_slope = 2 * $first / $vref
set load_slope = "$&load_slope"
let target = load_fraction * $vref / (4 * rcm)
let warm = (network - target) * $vref / (2 * $first)
set warm = "$&warm"
echo "warm-up: rcm $&rcm ohm, network $&network A, target $&target A, first guess $warm A"

* Pre-run. Over a window, the load less the operating point's is gm (gate_start - gate_mean)
* less the decap's current, and gm is load_slope / gate_slope; we keep it in amperes of warm-up
* current. The network's load follows Vref+, which the levels leave some millivolts off in the
* pre-run, so the load is referred back to Vref+ at the start (the bleed's fifth of it is left
* out). The early window holds three periods of midscale from the first clock edge. The record
* window from 11.25 ns is the fewest whole cycles of the 2 f0 load ripple that last 20 ns (two in
* mixing mode, four in baseband), because a shorter one sits on the record's own onset. The
* decap's mean current over a window is C (V(end) - V(start)) / T, each V the mean over one clock
* period about that time, which takes out the switching ripple; the two ends of the record window
* also sit at one phase of the 2 f0 ripple. The decap's value follows the cap corner. A second
* pre-run with both levels set takes out what the first one leaves. The pre-runs need only mean
* values and take a 20 ps step cap.
set warm_run = "$warm"
let cycles = floor(tone / 4 + 0.999)
let window = cycles * 32 / tone * period
let till = 11.25n + window
let last_from = till - 1.25n
let last_to = till + 1.25n
set till = "$&till"
set last_from = "$&last_from"
set last_to = "$&last_to"
set window = "$&window"
if prerun > 0
  foreach pass 1 2
    alterparam iwarm = $warm
    alterparam iwarm_run = $warm_run
    reset
    option reltol = $&solver_reltol
    tran 50p $last_to 0 20p
    meas tran gate_start find v(xdut.xvref.gate) at=0
    meas tran vref_start find v(xdut.vrefp) at=0

    meas tran gate_early avg v(xdut.xvref.gate) from=1.25n to=8.75n
    meas tran vref_early avg v(xdut.vrefp) from=1.25n to=8.75n
    meas tran vref_early_first avg v(xdut.vrefp) from=0 to=2.5n
    meas tran vref_early_last avg v(xdut.vrefp) from=7.5n to=10n
    let decap_early = decap * (vref_early_last - vref_early_first) / 7.5n
    let shift_early = (gate_early - gate_start) / $gate_slope + decap_early / $load_slope
    let shift_early = shift_early + $network * (vref_early - vref_start) / (vref_start * $load_slope)

    meas tran gate_record avg v(xdut.xvref.gate) from=11.25n to=$till
    meas tran vref_record avg v(xdut.vrefp) from=11.25n to=$till
    meas tran vref_record_first avg v(xdut.vrefp) from=10n to=12.5n
    meas tran vref_record_last avg v(xdut.vrefp) from=$last_from to=$last_to
    let decap_record = decap * (vref_record_last - vref_record_first) / $window
    let shift_record = (gate_record - gate_start) / $gate_slope + decap_record / $load_slope
    let shift_record = shift_record + $network * (vref_record - vref_start) / (vref_start * $load_slope)
    set shift_early = "$&shift_early"
    set start_warm = "$warm"

    * The gate's slope is taken over 1 mA at the first operating point, and the pass device's gm
    * follows its current, so after a large correction secant steps on operating points bring the
    * gate to its target. A small correction is kept, because its error is small and a secant over
    * a small step reads the operating point's own noise.
    let target = gate_start + shift_record * $gate_slope
    let warm = ($warm) + shift_record
    set target = "$&target"
    set previous_warm = "$start_warm"
    set previous_gate = "$&gate_start"
    set warm = "$&warm"
    foreach step 1 2
      let change = abs(($warm) - ($previous_warm))
      if change > 0.1m
        alterparam iwarm = $warm
        reset
        option reltol = $&solver_reltol
        tran 1p 1p
        let gate = v(xdut.xvref.gate)[0]
        let slope = (gate - ($previous_gate)) / (($warm) - ($previous_warm))
        let next = ($warm) + (($target) - gate) / slope
        set previous_warm = "$warm"
        set previous_gate = "$&gate"
        set warm = "$&next"
      end
    end

    * the level once the cells switch moves with the operating point's, less the early window's shift
    let warm_run = ($warm_run) + ($warm) - ($start_warm) - ($shift_early)
    set warm_run = "$&warm_run"
    echo "pre-run $pass: warm-up $warm A at the operating point, $warm_run A once the cells switch"
  end
end

alterparam iwarm = $warm
alterparam iwarm_run = $warm_run
reset
option reltol = $&solver_reltol
let start = warmup_periods * period
let stop = (warmup_periods + 64) * period
set start = "$&start"
set stop = "$&stop"
tran 50p $stop 0 $&max_step
let vref_core = v(xdut.vrefp)
let record_start = 0 * time + $start
wrdata top.dat v(outp) v(outn) vref_core record_start

* power over the record, all chip supplies
meas tran idda avg i(vdda) from=$start to=$stop
meas tran iddd avg i(vddd) from=$start to=$stop
let power = -(idda + iddd) * supply * 1e3
echo "power_mw = $&power"
.endc
