* vcm_ref: common-mode level under a 20 kOhm load

.option num_threads=1

* filter rail at 1.5 V, buffer A's output resistance and the rail decoupling
vrail rail 0 1.5
rrail rail vdd 1
cvdd vdd 0 75p

* 20 kOhm load, returned to vss or to vdd
vreturn return 0 0
rload vcm return 20k

xdut vdd 0 vcm vcm_ref

.control
* keep each level in a variable, because every op opens a new plot
* unloaded level, load opened
alter rload 1e12
op
let level = v(vcm)
set unloaded = "$&level"

* load returned to vss
alter rload 20k
op
let level = v(vcm)
set to_vss = "$&level"

* load returned to vdd
alter vreturn dc = 1.5
op
let level = v(vcm)
set to_vdd = "$&level"

* report both moves and the larger
let vcm_v = $unloaded
let vcm_shift_to_vss_mv = 1000 * abs($to_vss - $unloaded)
let vcm_shift_to_vdd_mv = 1000 * abs($to_vdd - $unloaded)
let vcm_shift_mv = max(vcm_shift_to_vss_mv, vcm_shift_to_vdd_mv)
print vcm_v vcm_shift_to_vss_mv vcm_shift_to_vdd_mv vcm_shift_mv
.endc
.end
