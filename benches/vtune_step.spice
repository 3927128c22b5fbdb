* vtune_step: vddq follows vtune down

* macro levels
.include ip/gmc_filter.spice

.option num_threads=1

* supplies
vpp vpp 0 {vdd}
vccd vccd 0 {vccd}

* pd driver at vccd level, 1 ns edges
vpd pd_drive 0 dc 0 pwl(0 {vccd} 50n {vccd} 51n 0)
rpd pd_drive pd 50

* vtune steps from 1.4 V to 0.9 V at 3 us, through 10 kOhm
vtune vtune_source 0 dc 1.4 pwl(0 1.4 3u 1.4 3.01u 0.9)
rtune vtune_source vtune 10k

* quiet input, 100 Ohm per side, biased from vcm
rin_p vcm inp 100
rin_n vcm inn 100

* output load
cout_p outp 0 100f
cout_n outn 0 100f
cout_osc osc_out 0 100f

xdut vpp vccd 0 pd vtune inp inn outp outn vcm osc_out gmc_filter
xdut_wires xdut.vdd xdut.vddq xdut.vddm xdut.en xdut.en_b xdut.ibias xdut.osc_p xdut.osc_n xdut.y_p xdut.y_n osc_out xdut.vref xdut.ready xdut.ready_b 0 gmc_filter_wires

.control
save v(xdut.vddq) v(vtune)
* step at 0.8 ns, as the settles of the command benches do
tran 0.8n 6u 0 0.8n
meas tran vddq_final avg v(xdut.vddq) from=5.5u to=6u
let band = abs(v(xdut.vddq) - vddq_final)
meas tran leave when band=0.01 fall=last
let vtune_step_us = (leave - 3u) * 1e6
print vtune_step_us
.endc
.end
