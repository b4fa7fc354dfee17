.subckt fine_unit vdd vss res_p res_n vbank code

* TOP CAPACITORS
* Three 0.58 fF finger caps make C0 (1.7 fF), for a step of about 0.19 fF differential.
* The m3 plate goes to vss because its coupling moves by 0.45 to 1.6 times with the
* cap corner, so it must stay out of C0. Only its 0.18 fF to c1 loads the tank.
xtop_p0 inner_p res_p vss vss sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3
xtop_p1 inner_p res_p vss vss sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3
xtop_p2 inner_p res_p vss vss sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3
xtop_n0 inner_n res_n vss vss sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3
xtop_n1 inner_n res_n vss vss sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3
xtop_n2 inner_n res_n vss vss sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3

* BOTTOM CAPACITORS
* One vpp cell a half. On the extraction each inner node carries about 4 fF of wiring
* besides, so a second cell would take the switched part well below what the span needs.
* The cell is turned round (c1 on the inner node, c0 on vss), since c0 carries 0.44 fF
* to the plate and 0.10 fF to the shield and c1 only 0.18 fF. C1 is the same vpp cell
* as C0 so that the ratio holds over the cap corner.
xbottom_p0 vss inner_p vss vss sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3
xbottom_n0 vss inner_n vss vss sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3

* SWITCHES
* Ron below 400 ohm at every corner
xswitch_p inner_p code vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xswitch_n inner_n code vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* OFF HOLDERS
* Off while the unit is on, so vbank carries no load from on units. A longer holder
* sits at V_DS near zero with a model capacitance that jumps with its sign, which made
* three fine steps non-monotonic, so L stays at the minimum.
xhold_p inner_p code vbank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_n inner_n code vbank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fine_unit
