* Himix output noise at the pins, Vref+ buffer and core at code 0
.include spice/core.spice
.include bench/transformer.spice

* supplies, reference and bias
vdda vdda 0 {vdd}
vref vref_src 0 {vref_in} ac 1
rin vref_src vref 1k
ibias vdda ibias 10u

xvref vref vrefp vrefp ibias vdda 0 vref_buffer

* At code 0 every cell is off, so Vref+ reaches the pins fully differential. At midscale its
* noise would cancel between the two sides, and the network's own noise is the same at every code.
xcore q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18
+ vrefp outp outn vdda 0 core
xload outp outn transformer
xinv0 vdda 0 0 vdda vdda q0 sky130_fd_sc_hd__inv_2
xbuf0 vdda 0 0 vdda vdda qb0 sky130_fd_sc_hd__buf_2
xinv1 vdda 0 0 vdda vdda q1 sky130_fd_sc_hd__inv_2
xbuf1 vdda 0 0 vdda vdda qb1 sky130_fd_sc_hd__buf_2
xinv2 vdda 0 0 vdda vdda q2 sky130_fd_sc_hd__inv_2
xbuf2 vdda 0 0 vdda vdda qb2 sky130_fd_sc_hd__buf_2
xinv3 vdda 0 0 vdda vdda q3 sky130_fd_sc_hd__inv_2
xbuf3 vdda 0 0 vdda vdda qb3 sky130_fd_sc_hd__buf_2
xinv4 vdda 0 0 vdda vdda q4 sky130_fd_sc_hd__inv_2
xbuf4 vdda 0 0 vdda vdda qb4 sky130_fd_sc_hd__buf_2
xinv5 vdda 0 0 vdda vdda q5 sky130_fd_sc_hd__inv_2
xbuf5 vdda 0 0 vdda vdda qb5 sky130_fd_sc_hd__buf_2
xinv6 vdda 0 0 vdda vdda q6 sky130_fd_sc_hd__inv_2
xbuf6 vdda 0 0 vdda vdda qb6 sky130_fd_sc_hd__buf_2
xinv7 vdda 0 0 vdda vdda q7 sky130_fd_sc_hd__inv_2
xbuf7 vdda 0 0 vdda vdda qb7 sky130_fd_sc_hd__buf_2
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

* one unit and a plain 1 ohm resistor, for the unit's noise against 4kT
xunit unit 0 0 unit_resistor
iunit 0 unit dc 1u ac 0
rkt kt 0 1
ikt 0 kt dc 0 ac 0

.control
* the unit's noise against 4kTR at its own resistance; the estimate needs the resistors' noise
op
let unit_ohm = v(unit) / 1u
set unit_ohm = "$&unit_ohm"
noise v(kt) ikt lin 2 1e6 2e6
setplot previous
let four_kt = onoise_spectrum[0] * onoise_spectrum[0]
set four_kt = "$&four_kt"
noise v(unit) iunit lin 2 1e6 2e6
setplot previous
let unit_noise_ratio = onoise_spectrum[0] * onoise_spectrum[0] / ($four_kt * $unit_ohm)
set unit_noise_ratio = "$&unit_noise_ratio"

* noise over the baseband record (bins 1 to 32) and the mixing band (bins 32 to 64)
noise v(outp, outn) vref dec 40 100k 1g
setplot previous
let hertz = frequency
let power = onoise_spectrum * onoise_spectrum
let baseband = (hertz ge 3.125e6) and (hertz le 203.125e6)
let mixing = (hertz ge 196.875e6) and (hertz le 403.125e6)

* trapezoids over each band
let count = length(hertz)
let baseband_v2 = 0
let mixing_v2 = 0
let index = 1
while index < count
  let piece = (power[index] + power[index - 1]) / 2 * (hertz[index] - hertz[index - 1])
  if baseband[index] and baseband[index - 1]
    let baseband_v2 = baseband_v2 + piece
  end
  if mixing[index] and mixing[index - 1]
    let mixing_v2 = mixing_v2 + piece
  end
  let index = index + 1
end

* 1 MHz is a point of the sweep, 40 a decade from 100 kHz
let noise_1m_nv = onoise_spectrum[40] * 1e9
let noise_mixing_nv = sqrt(mixing_v2 / 200e6) * 1e9
let noise_baseband_uv = sqrt(baseband_v2) * 1e6
let noise_mixing_uv = sqrt(mixing_v2) * 1e6

* A full-scale tone is 0.6 V peak at the pins (100 ohm source into 100 ohm). The load's own
* noise is in the figures, as a receiver at the pins would see it.
let baseband_db = 10 * log10(0.6 * 0.6 / 2 / baseband_v2)
let mixing_db = 10 * log10(0.6 * 0.6 / 2 / mixing_v2)
if abs($unit_noise_ratio - 1) gt 0.02
  echo "error: a unit resistor gives $unit_noise_ratio times 4kTR, so the estimate would miss the network's noise"
else
  echo "unit_noise_ratio = $unit_noise_ratio"
  print noise_1m_nv noise_mixing_nv noise_baseband_uv noise_mixing_uv
  echo "snr_noise_db = $&baseband_db"
  echo "snr_noise_db = $&mixing_db"
end
.endc
.end
