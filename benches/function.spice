* function: 5 MHz passed, 200 MHz rejected

* macro levels
.include ip/gmc_filter.spice

.option num_threads=1

* supplies
vpp vpp 0 {vdd}
vccd vccd 0 {vccd}

* pd driver at vccd level, 1 ns edges
vpd pd_drive 0 pwl(0 {vccd} 50n {vccd} 51n 0)
rpd pd_drive pd 50

* vtune at 1.5 V through 10 kOhm
vtune vtune_source 0 dc 1.5
rtune vtune_source vtune 10k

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
cout_osc osc_out 0 100f

xdut vpp vccd 0 pd vtune inp inn outp outn vcm osc_out gmc_filter
xdut_wires xdut.vdd xdut.vddq xdut.vddm xdut.en xdut.en_b xdut.ibias xdut.osc_p xdut.osc_n xdut.y_p xdut.y_n osc_out xdut.vref xdut.ready xdut.ready_b 0 gmc_filter_wires

.control
save v(outp) v(outn) v(high)
tran 0.25n 5u 0 0.25n
linearize v(outp) v(outn) v(high)
let out = v(outp) - v(outn)
let source = v(high)
let window = (time ge 4u) & (time lt 5u)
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
