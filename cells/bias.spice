.subckt bias vdd vss isel0 isel1 isel2 pbias pcasc vbank ncml vcmin

* BETA MULTIPLIER
* lvt PMOS unit W=1 L=1 carries 2.5 uA, low enough in V_SG for the cascoded stack at 1.71 V and -20 C
xpa pa_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* Long cascode because its V_SD follows vdd, unlike the one in the diode leg.
xpac ncgate pcgate pa_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrn ncgate ngate vss sky130_fd_pr__res_high_po_0p35 l=49
xnac ngate ncgate na_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xna na_mid ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

xpb pb_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xpbc pgate pcgate pb_mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xrp pgate pcgate vss sky130_fd_pr__res_high_po_0p35 l=90
xnbc pcgate ncgate nb_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xnb nb_mid ngate nb_src vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xrbm nb_src vss vss sky130_fd_pr__res_high_po_1p41 l=53

* START-UP
* The injector pulls pgate toward ngate only while the sense device carries no current.
xsup kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsense kick ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xinject pgate kick ngate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CURRENT DAC
xpfix fix_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcfix fix_out pcgate fix_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsfix fix_out vdd dac vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xp0 leg0_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0 leg0_out pcgate leg0_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0 leg0_out isel0 dac vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xp1 leg1_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xc1 leg1_out pcgate leg1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xs1 leg1_out isel1 dac vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

xp2 leg2_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xc2 leg2_out pcgate leg2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xs2 leg2_out isel2 dac vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* CORE REFERENCE
xnturn turn_mid dac vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcturn dac ncgate turn_mid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xnsink sink_mid dac vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcsink pbias ncgate sink_mid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* one finger of each core source device, 1/50 of a branch
xpref ref_mid pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcref pbias pcasc ref_mid vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* CASCODE BIAS
* The diode runs near the core cascode density with the same body bias, so the resistor drop sets the V_SD of the main source.
xrcas vdd cas_src vss sky130_fd_pr__res_high_po_0p35 l=39
xpcas pcasc pcasc cas_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncas pcasc ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* CML TAIL REFERENCE
xpcml cml_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xccml ncml pcgate cml_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xncml ncml ncml vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCMIN AND VBANK
xplev lev_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xclev vcmin pcgate lev_mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xrtop vcmin vbank vss sky130_fd_pr__res_high_po_0p35 l=60
xrbot vbank lev_diode vss sky130_fd_pr__res_high_po_0p35 l=20
xnlev lev_diode lev_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
