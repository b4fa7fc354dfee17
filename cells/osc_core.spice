.subckt osc_core vdd vss res_p res_n pbias pcasc

* CROSS-COUPLED PAIR
* 16 fingers of 3 um, drains shared between finger pairs
xnp res_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
xnn res_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22

* GATE COUPLING
xccp gate_p res_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11.2
xccn gate_n res_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11.2
xrgp gate_p res_p vss sky130_fd_pr__res_high_po_1p41 l=4.4
xrgn gate_n res_n vss sky130_fd_pr__res_high_po_1p41 l=4.4

* CURRENT SOURCES
xpp src_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=50 ad=21.75 as=22.62 pd=164.5 ps=171.08
xpn src_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=50 ad=21.75 as=22.62 pd=164.5 ps=171.08
* Each cascode sits in its own n-well tied to its source, so that L = 0.2 fits the headroom at
* 1.71 V without the body effect. The longer device holds the core current steadier against vdd.
xcp res_p pcasc src_p src_p sky130_fd_pr__pfet_01v8 w=60 l=0.2 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
xcn res_n pcasc src_n src_n sky130_fd_pr__pfet_01v8 w=60 l=0.2 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
.ends osc_core
