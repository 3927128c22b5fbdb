* powerdown: supply current with pd high

* macro levels
.include ip/gmc_filter.spice

.option num_threads=1

* supplies
vpp vpp 0 {vdd}
vccd vccd 0 {vccd}

* pd held high by a vccd-level driver
vpd pd_drive 0 dc {vccd}
rpd pd_drive pd 50

* vtune at the top of its range through 10 kOhm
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
save i(vpp) i(vccd) i(vtune) v(osc_out)
tran 1n 3u 0 2n
meas tran ivpp avg i(vpp) from=1u to=3u
meas tran ivccd avg i(vccd) from=1u to=3u
meas tran ivtune avg i(vtune) from=1u to=3u
let ipd_ua = 1e6 * (abs(ivpp) + abs(ivccd) + abs(ivtune))
meas tran osc_out_pd_v max v(osc_out) from=1u to=3u
print ipd_ua
.endc
.end
