* osc_buffer: master frequency on a vccd logic output

* master level
.include ip/vco.spice

.option num_threads=1

* vddq ramp, pd release and pd entry
.param vddq_start=0.8 vddq_end=1.8 release=50n entry=1
.csparam half={vccd / 2}

* supplies, the buffer on its own vccd source
vpp vpp 0 {vdd}
vccd vccd 0 {vccd}
vccd_osc vccd_osc 0 {vccd}

* pd driver at vccd level, 1 ns edges
vpd pd_drive 0 pwl(0 {vccd} {release} {vccd} {release + 1n} 0 {entry} 0 {entry + 1n} {vccd})
rpd pd_drive pd 50

* vddq held for 2 us, then ramped to its end value by 6.5 us
vddq vddq 0 pwl(0 {vddq_start} 2u {vddq_start} 6.5u {vddq_end})

* bias, Q tuning and master as in the macro
xpd_shift vccd vpp 0 pd en en_b pd_shift
xbias vpp 0 en ibias bias
xqbias vpp vddq vddm 0 ibias en qbias
xseed osc_p ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmaster vddm vddq 0 osc_p osc_n y_p y_n vco
cw_ibias ibias 0 0.3p

* input current sense
vsense_osc_p osc_p in_osc_p 0
vsense_osc_n osc_n in_osc_n 0
vsense_y_p y_p in_y_p 0
vsense_y_n y_n in_y_n 0

* output load
cout osc_out 0 100f

xdut in_osc_p in_osc_n in_y_p in_y_n vccd_osc 0 ibias pd osc_out osc_buffer

.control
save v(osc_p) v(osc_n) v(y_p) v(y_n) v(vddq) v(vddm) v(osc_out) i(vccd_osc)
save i(vsense_osc_p) i(vsense_osc_n) i(vsense_y_p) i(vsense_y_n)

* ramp over the whole range
tran 0.1n 7u 0 0.2n
let x = v(osc_p) - v(osc_n)
meas tran ramp_on when x=0.02 rise=1
meas tran ramp_first when x=0 fall=1 td=$&ramp_on
meas tran ramp_last when x=0 fall=last
set first = "$&ramp_first"
set last = "$&ramp_last"

* master cycles and output cycles between two master falls
linearize v(osc_p) v(osc_n) v(y_p) v(y_n) v(vddq) v(osc_out)
let x = v(osc_p) - v(osc_n)
let y = v(y_p) - v(y_n)
let n = length(time)
let step = time[1] - time[0]
let master_high = x gt 0
let output_high = v(osc_out) gt half
let master_rise = master_high[1,n-1] gt master_high[0,n-2]
let output_rise = output_high[1,n-1] gt output_high[0,n-2]
let later = time[1,n-1]
let window = (later gt $first) * (later lt $last)
let ramp_master_cycles = mean(master_rise * window) * (n - 1)
let ramp_output_cycles = mean(output_rise * window) * (n - 1)
let ramp_missed_cycles = ramp_master_cycles - ramp_output_cycles

* master frequency from the phase of its quadrature pair, over 400 ns
let span = floor(400n / step)
let phase = unwrap(ph(x + j(y)))
let frequency = abs(phase[span,n-1] - phase[0,n-1-span]) / (2 * pi * span * step)
let index = vector(n - span)
let start = floor(($first - time[0]) / step)
let ramp_from_mhz = frequency[start] / 1e6
let ramp_to_mhz = frequency[n - span - 1] / 1e6
print ramp_master_cycles ramp_missed_cycles ramp_from_mhz ramp_to_mhz

* vddq at 25 and 45 MHz
let below_25 = vecmax(index * (frequency lt 25e6))
let below_45 = vecmax(index * (frequency lt 45e6))
let ramp_vddq = v(vddq)
let vddq_25 = ramp_vddq[below_25 + floor(span / 2)]
let vddq_45 = ramp_vddq[below_45 + floor(span / 2)]
print vddq_25 vddq_45
set vddq_25 = "$&vddq_25"
set vddq_45 = "$&vddq_45"

* settled master at each setting, pd asserted again at 3.35 us
alterparam entry = 3.35u
set tag = 25
foreach level $vddq_25 $vddq_45
  alterparam vddq_start = $level
  alterparam vddq_end = $level
  reset
  tran 0.1n 3.5u 0 0.2n
  let x = v(osc_p) - v(osc_n)

  * 20 master periods and 20 output periods from 2.4 us
  meas tran master_a_$tag when x=0 rise=1 td=2.4u
  meas tran master_b_$tag when x=0 rise=21 td=2.4u
  let master_a = master_a_$tag
  let master_b = master_b_$tag
  meas tran output_a_$tag when v(osc_out)=$&half rise=1 td=$&master_a
  meas tran output_b_$tag when v(osc_out)=$&half rise=21 td=$&master_a
  let output_a = output_a_$tag
  let output_b = output_b_$tag
  let f_master_mhz_$tag = 20 / (master_b - master_a) / 1e6
  let freq_error_pct_$tag = ((master_b - master_a) / (output_b - output_a) - 1) * 100
  meas tran amplitude_v_$tag max x from=$&master_a to=$&master_b
  meas tran amplitude_before_$tag max x from=2.1u to=2.4u
  let amplitude_drift_pct_$tag = 100 * (amplitude_v_$tag / amplitude_before_$tag - 1)
  meas tran vddm_v_$tag avg v(vddm) from=$&master_a to=$&master_b
  meas tran icc_$tag avg i(vccd_osc) from=$&master_a to=$&master_b
  let icc_ua_$tag = -icc_$tag * 1e6
  meas tran entry_level_v_$tag max v(osc_out) from=3.4u to=3.5u
  print f_master_mhz_$tag amplitude_drift_pct_$tag freq_error_pct_$tag icc_ua_$tag

  * duty cycle, and each node's capacitance from its current against its slope, over whole periods
  let last = length(time) - 1
  let window = (time ge output_a) * (time lt output_b)
  let high = integ(window * (v(osc_out) gt half))
  let duty_pct_$tag = 100 * high[last] / (output_b - output_a)
  let window = (time ge master_a) * (time lt master_b)
  let caps = vector(4)
  let swings = vector(4)
  let currents = vector(4)
  let k = 0
  foreach node osc_p osc_n y_p y_n
    let current = i(vsense_$node)
    let slope = deriv(v($node))
    let level = integ(window * v($node))
    let upper = window * (v($node) gt level[last] / (master_b - master_a))
    let lower = window - upper
    let charge = integ(window * current)
    let whole = integ(window * current * slope)
    let whole_norm = integ(window * slope * slope)
    let above = integ(upper * current * slope)
    let above_norm = integ(upper * slope * slope)
    let below = integ(lower * current * slope)
    let below_norm = integ(lower * slope * slope)
    let caps[k] = 1e15 * whole[last] / whole_norm[last]
    let swings[k] = 1e15 * (above[last] / above_norm[last] - below[last] / below_norm[last])
    let currents[k] = 1e9 * charge[last] / (master_b - master_a)
    let k = k + 1
  end

  * c_swing is a node's capacitance above its mean level less that below it
  let c_osc_p_ff_$tag = caps[0]
  let c_osc_n_ff_$tag = caps[1]
  let c_y_p_ff_$tag = caps[2]
  let c_y_n_ff_$tag = caps[3]
  let c_spread_ff_$tag = vecmax(caps) - vecmin(caps)
  let c_swing_ff_$tag = vecmax(abs(swings))
  let c_swing_spread_ff_$tag = vecmax(swings) - vecmin(swings)
  let i_in_max_na_$tag = vecmax(abs(currents))
  print duty_pct_$tag c_osc_p_ff_$tag c_osc_n_ff_$tag c_y_p_ff_$tag c_y_n_ff_$tag c_spread_ff_$tag c_swing_ff_$tag c_swing_spread_ff_$tag i_in_max_na_$tag
  set tag = 45
end

* power-down from the start
alterparam release = 10u
alterparam entry = 1
alterparam vddq_start = 1.8
alterparam vddq_end = 1.8
reset
tran 1n 2u 0 1n
meas tran pd_level_v max v(osc_out) from=1u to=2u
meas tran pd_current avg i(vccd_osc) from=1u to=2u
let pd_current_na = -pd_current * 1e9
print pd_level_v pd_current_na
.endc
.end
