* buffer_clamp: supply buffer clamps and the vtune limit

.option num_threads=1

* supply and enable at vpp level, 1 ns edges
vpp vpp 0 {vdd}
ven en 0 dc {vdd} pwl(0 0 50n 0 51n {vdd})
ven_b en_b 0 dc 0 pwl(0 {vdd} 50n {vdd} 51n 0)

* follower gates and the limit's clamp released on vref's ready, as in the macro
xbias vpp 0 en ibias bias
xvref vpp 0 en vref ready ready_b vref
cw_vref vref 0 0.2p
cw_ready ready 0 0.3p
cw_ready_b ready_b 0 0.3p

* reference inputs: a fast step from 1.8 V to vpp, vpp from power-down on, and 1.8 V
vstep ref_step 0 dc 1.8 pwl(0 1.8 3u 1.8 3.01u {vdd})
vtop ref_top 0 dc {vdd}
vpass ref_pass 0 dc 1.8

xstep vpp 0 ref_step out_step out_step en en_b ready_b ibias vref supply_buffer
xtop vpp 0 ref_top out_top out_top en en_b ready_b ibias vref supply_buffer
xpass vpp 0 ref_pass out_pass out_pass en en_b ready_b ibias vref supply_buffer

* buffer B behind the vtune limit, its pin stepped from 1.8 V to vpp through 10 kOhm
vpin pin_source 0 dc 1.8 pwl(0 1.8 3u 1.8 3.01u {vdd})
rpin pin_source pin 10k
xlimit vpp 0 ready ibias vref pin limited vtune_limit
xlimited vpp 0 limited out_limited out_limited en en_b ready_b ibias vref supply_buffer

* 75 pF rails, with 2 mA of load on the stepped one
xc_step1 out_step 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xc_step2 out_step 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xc_step3 out_step 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
rload_step out_step 0 900
xc_top1 out_top 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xc_top2 out_top 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xc_top3 out_top 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xc_pass1 out_pass 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xc_pass2 out_pass 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xc_pass3 out_pass 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xc_limited1 out_limited 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xc_limited2 out_limited 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xc_limited3 out_limited 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
rload_limited out_limited 0 900

.control
save v(out_step) v(out_top) v(out_pass) v(out_limited)
tran 0.5n 6u 0 0.5n
meas tran clamp_peak_step_v max v(out_step) from=3u to=6u
meas tran clamp_settled_step_v avg v(out_step) from=5.5u to=6u
meas tran clamp_peak_wake_v max v(out_top)
meas tran clamp_settled_wake_v avg v(out_top) from=5.5u to=6u
meas tran clamp_pass_v avg v(out_pass) from=5.5u to=6u
meas tran limit_before_step_v avg v(out_limited) from=2.5u to=3u
meas tran limit_peak_step_v max v(out_limited) from=3u to=6u
meas tran limit_settled_step_v avg v(out_limited) from=5.5u to=6u
.endc
.end
