* osc_buffer: load on the four master nodes

.option num_threads=1

* master common mode
.param common=0.6

* supplies, power-down released
vpp vpp 0 {vdd}
vccd vccd 0 {vccd}
rpd pd 0 50

* 10 uA from the bias block into its diode
iref vpp ibias 10u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ibias ibias 0 0.3p

* master nodes at the common mode, each pair driven differentially and in quadrature
vosc_p osc_p 0 dc {common} ac 1 0
vosc_n osc_n 0 dc {common} ac 1 180
vy_p y_p 0 dc {common} ac 1 90
vy_n y_n 0 dc {common} ac 1 270

* output pin and its wire
cout osc_out 0 100f

xdut osc_p osc_n y_p y_n vccd 0 ibias pd osc_out osc_buffer

.control
* one point at 40 MHz, inside the 25 to 45 MHz range
ac lin 1 40meg 40meg

* each node's capacitance from the current it draws against its own drive
let omega = 2 * pi * frequency
let c_osc_p_ff = real(1e15 * imag(-i(vosc_p) / v(osc_p)) / omega)
let c_osc_n_ff = real(1e15 * imag(-i(vosc_n) / v(osc_n)) / omega)
let c_y_p_ff = real(1e15 * imag(-i(vy_p) / v(y_p)) / omega)
let c_y_n_ff = real(1e15 * imag(-i(vy_n) / v(y_n)) / omega)
let caps = vector(4)
let caps[0] = c_osc_p_ff
let caps[1] = c_osc_n_ff
let caps[2] = c_y_p_ff
let caps[3] = c_y_n_ff
let c_spread_ff = vecmax(caps) - vecmin(caps)
print c_osc_p_ff c_osc_n_ff c_y_p_ff c_y_n_ff c_spread_ff
.endc
.end
