* core: 5 MHz passed, 200 MHz rejected by the drawn core alone

* common-mode reference
.include ip/vcm_ref.spice

.option num_threads=1

* vdd and vddm 40 mV below vddq leave every cell lossy, so the core is stable without the Q loop
.param below = 0.04

* rails
vvddq vddq 0 {vdd}
vvdd vdd 0 {vdd - below}
vvddm vddm 0 {vdd - below}

* common-mode level from a unit pair on vdd
xvcm vdd 0 vcm vcm_ref

* two tones of 20 mV each, 100 Ohm per side, biased from vcm
vlow low 0 dc 0 sin(0 0.02 5meg)
vhigh high low dc 0 sin(0 0.02 200meg)
ein_p src_p vcm high 0 0.5
ein_n src_n vcm high 0 -0.5
rin_p src_p inp 100
rin_n src_n inn 100

* output load
cout_p outp 0 100f
cout_n outn 0 100f

xdut inp inn outp outn osc_p osc_n y_p y_n vdd vddq vddm 0 gmc_core

.control
* write the quiescent point for the spread of the rails over the units
op
set filetype=ascii
write rails_op.raw

save v(outp) v(outn) v(high)
tran 0.1n 2u 0 0.1n
linearize v(outp) v(outn) v(high)

* tone amplitudes over the last microsecond, five periods of the low tone
let out = v(outp) - v(outn)
let source = v(high)
let window = (time ge 1u) & (time lt 2u)
let w5 = 2 * pi * 5e6 * time
let w200 = 2 * pi * 200e6 * time
let out5 = sqrt(mean(window * out * cos(w5))^2 + mean(window * out * sin(w5))^2)
let out200 = sqrt(mean(window * out * cos(w200))^2 + mean(window * out * sin(w200))^2)
let in5 = sqrt(mean(window * source * cos(w5))^2 + mean(window * source * sin(w5))^2)
let in200 = sqrt(mean(window * source * cos(w200))^2 + mean(window * source * sin(w200))^2)
let gain5_db = 20 * log10(out5 / in5)
let gain200_db = 20 * log10(out200 / in200)
let rejection_db = gain5_db - gain200_db
print gain5_db gain200_db rejection_db
.endc
.end
