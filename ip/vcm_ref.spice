* vcm_ref: common-mode reference

.subckt vcm_ref vdd vss vcm

* three shorted unit inverters
* Three in parallel take the output resistance to about 0.35 kOhm, so a 20 kOhm load to either rail
* moves vcm by under 20 mV. Two moved it by 20.4 mV at ss, -40 C with the load returned to vdd.
xn1 vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1 vcm vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xn2 vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2 vcm vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xn3 vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp3 vcm vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58

.ends vcm_ref
