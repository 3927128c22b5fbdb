* pd_shift: static supply current with pd high and low

.option num_threads=1

* supplies and their wiring
vpp vpp_source 0 {vdd}
rpp vpp_source vpp 1
vccd vccd_source 0 {vccd}
rcd vccd_source vccd 1

* pd from a vccd logic driver, released at 2 us and asserted again at 4 us, 1 ns edges
vpd pd_source 0 pwl(0 {vccd} 2u {vccd} 2.001u 0 4u 0 4.001u {vccd})
rpd pd_source pd 500

* enable wiring and the gates of bias, vref, qbias and both buffers
cen en 0 0.3p
cen_b en_b 0 0.3p

xdut vccd vpp 0 pd en en_b pd_shift

.control
save v(pd) v(en) i(vpp) i(vccd) v(vpp_source) v(vccd_source)
tran 0.5n 5u 0 2n

* supply currents, settled in each state
meas tran vpp_off avg i(vpp) from=1.5u to=2u
meas tran vccd_off avg i(vccd) from=1.5u to=2u
meas tran vpp_on avg i(vpp) from=3.5u to=4u
meas tran vccd_on avg i(vccd) from=3.5u to=4u
let vpp_off_ua = 1e6 * abs(vpp_off)
let vccd_off_ua = 1e6 * abs(vccd_off)
let vpp_on_ua = 1e6 * abs(vpp_on)
let vccd_on_ua = 1e6 * abs(vccd_on)
let static_ua = max(max(vpp_off_ua, vccd_off_ua), max(vpp_on_ua, vccd_on_ua))
print vpp_off_ua vccd_off_ua vpp_on_ua vccd_on_ua static_ua

* delays from pd to en at half swing
let half_vccd = 0.5 * v(vccd_source)[0]
let half_vpp = 0.5 * v(vpp_source)[0]
meas tran pd_fall when v(pd)=half_vccd fall=1
meas tran en_rise when v(en)=half_vpp rise=1
meas tran pd_rise when v(pd)=half_vccd rise=1
meas tran en_fall when v(en)=half_vpp fall=1
let release_ns = (en_rise - pd_fall) * 1e9
let assert_ns = (en_fall - pd_rise) * 1e9
print release_ns assert_ns
.endc
.end
