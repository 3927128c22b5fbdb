* qbias: x4 copy into vddm against the replica pair

.option num_threads=1 savecurrents

* vpp from the corner, vddq at 1.5 V through buffer B's output resistance and decoupling
vpp vpp 0 {vdd}
vbuffer_q buffer_q 0 1.5
rbuffer_q buffer_q vddq 2
cdecouple_q vddq 0 75p

* vddm held at the vddq level, near where the master settles
vhold hold 0 1.5
rhold hold vddm 1
cdd vddm 0 10p

* 10 uA from the bias block into its diode
iref vpp ibias 10u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ibias ibias 0 0.3p

* enabled from the level shifter
ven en_drive 0 {vdd}
ren en_drive en 1k

xdut vpp vddq vddm 0 ibias en qbias

.control
op
let idd_ua = 1e6 * i(vhold)
let vrep_v = v(xdut.vrep)
print idd_ua vrep_v

* write the operating point for the replica's device currents
set filetype=ascii
write qbias_op.raw
.endc
.end
