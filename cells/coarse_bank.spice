.subckt coarse_unit vdd vss res_p res_n vbank code side=3.88

* TANK CAPACITORS
* Bottom plate (c1) on the tank, so its substrate parasitic stays off the switched node
xcap_p plate_p res_p sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcap_n plate_n res_n sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* SWITCH
xswitch plate_p code plate_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PLATE BIAS
* Pull-downs set the plates at 0 when on, so the switch gets the full gate drive
xdown_p plate_p code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdown_n plate_n code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Off holders sit below threshold at 0.8 V, which holds the plates at vbank with almost no loss
xhold_p plate_p code vbank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_n plate_n code vbank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends coarse_unit

.subckt band_unit vdd vss res_p res_n vbank code side=10.5

* TANK CAPACITORS
* A coarse unit scaled by about 7.5 in MIM area and switch width, so its loss per ppm is the same
xcap_p plate_p res_p sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcap_n plate_n res_n sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* SWITCH
xswitch plate_p code plate_n vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48

* PLATE BIAS
xdown_p plate_p code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdown_n plate_n code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_p plate_p code vbank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_n plate_n code vbank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends band_unit

.subckt coarse_bank vdd vss res_p res_n vbank band0 band1 band2 band3 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15

* SWITCHED UNITS
* 6% less area than on the schematic tank, because the drawn fine bank left the tank lighter
* and the largest step at slow_cold reached 157 ppm
xunit0 vdd vss res_p res_n vbank coarse0 coarse_unit side=3.59
xunit1 vdd vss res_p res_n vbank coarse1 coarse_unit side=3.61
xunit2 vdd vss res_p res_n vbank coarse2 coarse_unit side=3.64
xunit3 vdd vss res_p res_n vbank coarse3 coarse_unit side=3.66
xunit4 vdd vss res_p res_n vbank coarse4 coarse_unit side=3.68
xunit5 vdd vss res_p res_n vbank coarse5 coarse_unit side=3.70
xunit6 vdd vss res_p res_n vbank coarse6 coarse_unit side=3.73
xunit7 vdd vss res_p res_n vbank coarse7 coarse_unit side=3.75
xunit8 vdd vss res_p res_n vbank coarse8 coarse_unit side=3.77
xunit9 vdd vss res_p res_n vbank coarse9 coarse_unit side=3.79
xunit10 vdd vss res_p res_n vbank coarse10 coarse_unit side=3.81
xunit11 vdd vss res_p res_n vbank coarse11 coarse_unit side=3.84
xunit12 vdd vss res_p res_n vbank coarse12 coarse_unit side=3.86
xunit13 vdd vss res_p res_n vbank coarse13 coarse_unit side=3.88
xunit14 vdd vss res_p res_n vbank coarse14 coarse_unit side=3.91
xunit15 vdd vss res_p res_n vbank coarse15 coarse_unit side=3.93

* BAND UNITS
* Each is larger than the last by about 12% in area, because the pulling falls as 1/Cp^2 and
* every band step must stay between 850 and 1400 ppm at each corner.
xband0 vdd vss res_p res_n vbank band0 band_unit side=10.07
xband1 vdd vss res_p res_n vbank band1 band_unit side=10.69
xband2 vdd vss res_p res_n vbank band2 band_unit side=11.31
xband3 vdd vss res_p res_n vbank band3 band_unit side=11.93

* FIXED TANK MIM
* None. The drawn fine bank's tank wiring loads each tank node with about as much as the four
* 10.17 um MIMs did, so they were removed and the wiring takes their place in the tank.
.ends coarse_bank
