* vtune_wake: current drawn from the vtune pin at wake-up

* macro levels
.include ip/gmc_filter.spice

.option num_threads=1

* supplies
vpp vpp 0 {vdd}
vccd vccd 0 {vccd}

* pd driver at vccd level, 1 ns edges
vpd pd_drive 0 dc 0 pwl(0 {vccd} 50n {vccd} 51n 0)
rpd pd_drive pd 50

* vtune at the top of its range through 10 kOhm, the closest a normal pin comes to vref
vtune vtune_source 0 dc 1.8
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
save v(vtune)
* step at 0.8 ns, as the settles of the command benches do
tran 0.8n 3u 0 0.8n

* dip below the settled level, which already holds the 1 uA pull-down's 10 mV
meas tran vtune_final avg v(vtune) from=2.5u to=3u
meas tran vtune_low min v(vtune) from=51n to=3u
let vtune_dip_mv = 1e3 * (vtune_final - vtune_low)

* charge drawn above the settled current
let excess = (vtune_final - v(vtune)) / 10k
let above = excess * (excess gt 0)
let drawn = integ(above)
meas tran vtune_charge find drawn at=3u
let vtune_charge_pc = 1e12 * vtune_charge
print vtune_dip_mv vtune_charge_pc
.endc
.end
