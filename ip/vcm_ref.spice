* vcm_ref: common-mode reference

.subckt vcm_ref vdd vss vcm

* two shorted unit inverters
* The pair halves the output resistance to about 0.5 kOhm, so a 20 kOhm load moves vcm by under 20 mV.
xn1 vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1 vcm vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xn2 vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2 vcm vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

.ends vcm_ref
