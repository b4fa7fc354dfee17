.subckt bias vdd vss isel0 isel1 isel2 pbias pcasc vbank ncml vcmin

* BETA MULTIPLIER
* lvt PMOS unit W=4 L=1 carries 2.5 uA. At W=1 the overdrive reached 0.4 V at fast_hot, which put the
* long cascode below in triode at 1.71 V and made the reference follow vdd.
xpa pa_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* Long cascode because its V_SD follows vdd, unlike the one in the diode leg.
xpac ncgate pcgate pa_mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
* The pair's offset adds straight to the 60 mV or so across xrbm, so xna and xnb are 16 times the
* area of the first cut, whose core current moved by about a quarter either way over the
* mismatch samples. xrn keeps 0.2 V across them under the cascodes. At 64 times the area the
* current lost its rise with temperature, and the core then had too much gain when cold and
* too little when hot.
xrn ncgate ngate vss sky130_fd_pr__res_high_po_0p35 l=65
xnac ngate ncgate na_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xna na_mid ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

xpb pb_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xpbc pgate pcgate pb_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xrp pgate pcgate vss sky130_fd_pr__res_high_po_0p35 l=78
xnbc pcgate ncgate nb_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xnb nb_mid ngate nb_src vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrbm nb_src vss vss sky130_fd_pr__res_high_po_1p41 l=51

* START-UP
* The injector pulls pgate toward ngate only while the sense device carries no current.
xsup kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* xsense must hold kick low with ngate at 0.57 V (slow_cold). At 2/0.5 it left kick at 1.2 V
* there, and the injector then fed a supply-dependent current into the loop.
xsense kick ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xinject pgate kick ngate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CURRENT DAC
xpfix fix_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcfix fix_out pcgate fix_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsfix fix_out vdd dac vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xp0 leg0_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xc0 leg0_out pcgate leg0_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs0 leg0_out isel0 dac vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xp1 leg1_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xc1 leg1_out pcgate leg1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xs1 leg1_out isel1 dac vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

xp2 leg2_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xc2 leg2_out pcgate leg2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xs2 leg2_out isel2 dac vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* CORE REFERENCE
xnturn turn_mid dac vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcturn dac ncgate turn_mid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xnsink sink_mid dac vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcsink pbias ncgate sink_mid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* one finger of each core source device, 1/50 of a branch
xpref ref_mid pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcref pbias pcasc ref_mid ref_mid sky130_fd_pr__pfet_01v8 w=1.2 l=0.2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* CASCODE BIAS
* pcasc is a unit current into a resistor to vss and does not follow vdd. A supply step then
* falls on the main source devices, which the core reference copies, and the cascode drains
* on the tank keep their bias. About 0.14 V at slow_cold and 0.2 V at fast_hot.
xpcas cas_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xccas pcasc pcgate cas_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrcas pcasc vss vss sky130_fd_pr__res_high_po_0p35 l=55

* CML TAIL REFERENCE
xpcml cml_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xccml ncml pcgate cml_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xncml ncml ncml vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCMIN AND VBANK
xplev lev_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xclev vcmin pcgate lev_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xrtop vcmin vbank vss sky130_fd_pr__res_high_po_0p35 l=60
xrbot vbank lev_diode vss sky130_fd_pr__res_high_po_0p35 l=20
xnlev lev_diode lev_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
