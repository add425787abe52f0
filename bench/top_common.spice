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
* running record does. Until midscale leaves the outputs (10 ns) a common-mode current into
* the pins takes the difference away, so the loop starts where the record keeps it.
* load_fraction is the record's mean network current over Vref / (4 Rcm), from the pass device's
* current in top_baseband and top_mixing at tt (schematic).
.param iwarm=0
.csparam load_fraction={load_fraction}
.csparam supply={vdd}
iwarm_p 0 outp pwl(0 {iwarm} 10.2n {iwarm} 10.4n 0)
iwarm_n 0 outn pwl(0 {iwarm} 10.2n {iwarm} 10.4n 0)
* midscale everywhere at the operating point: latch A of every cell and the master latch of
* every decoder register, which hold while the clock is high
.ic v(xdut.xcell0.sa)={vdd} v(xdut.xcell1.sa)={vdd} v(xdut.xcell2.sa)={vdd} v(xdut.xcell3.sa)={vdd}
+ v(xdut.xcell4.sa)={vdd} v(xdut.xcell5.sa)={vdd} v(xdut.xcell6.sa)={vdd} v(xdut.xcell7.sa)={vdd}
+ v(xdut.xcell8.sa)=0 v(xdut.xcell9.sa)=0 v(xdut.xcell10.sa)=0 v(xdut.xcell11.sa)=0
+ v(xdut.xcell12.sa)=0 v(xdut.xcell13.sa)=0 v(xdut.xcell14.sa)=0 v(xdut.xcell15.sa)=0
+ v(xdut.xcell16.sa)=0 v(xdut.xcell17.sa)=0 v(xdut.xcell18.sa)=0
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

* KLU and the default reltol keep a 200 ns run near 15 minutes on one core
.option klu reltol=1e-3
.save v(outp) v(outn) v(xdut.vrefp) i(vdda) i(vddd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* network seen from the pins at the operating point, by two common-mode currents
op
let common = (v(outp) + v(outn)) / 2
let level = v(xdut.vrefp)
set first = "$&common"
set vref = "$&level"
alterparam iwarm = 1m
reset
op
let common = (v(outp) + v(outn)) / 2
let rcm = (common - $first) / 2m
let network = $first * ($vref - $first) / ($vref * rcm)
let target = load_fraction * $vref / (4 * rcm)
let warm = (network - target) * $vref / (2 * $first)
echo "warm-up: rcm $&rcm ohm, network $&network A, target $&target A, iwarm $&warm A"
alterparam iwarm = $&warm
reset

tran 50p 200n
let vref_core = v(xdut.vrefp)
wrdata top.dat v(outp) v(outn) vref_core

* power over the record, all chip supplies
meas tran idda avg i(vdda) from=40n to=200n
meas tran iddd avg i(vddd) from=40n to=200n
let power = -(idda + iddd) * supply * 1e3
echo "power_mw = $&power"
.endc
