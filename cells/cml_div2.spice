.subckt cml_div2 vdd vss res_p res_n ncml vcmin out

* INPUT COUPLING
* Small MIM so the divider adds only a few fF across the tank, 50 kohm to vcmin
* keeps the bias conductance seen by the tank in the uS range.
xcp res_p clkp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcn res_n clkn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrp clkp vcmin vss sky130_fd_pr__res_high_po_0p35 l=50
xrn clkn vcmin vss sky130_fd_pr__res_high_po_0p35 l=50

* MASTER LATCH
xrmp vdd mp vss sky130_fd_pr__res_high_po_0p69 l=1.5
xrmn vdd mn vss sky130_fd_pr__res_high_po_0p69 l=1.5
xmtp mn sn mtrack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtn mp sp mtrack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmhp mn mp mhold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhn mp mn mhold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcp mtrack clkp mtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcn mhold clkn mtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail mtail ncml vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=28 ad=16.24 as=16.24 pd=128.24 ps=128.24

* SLAVE LATCH
xrsp vdd sp vss sky130_fd_pr__res_high_po_0p69 l=1.5
xrsn vdd sn vss sky130_fd_pr__res_high_po_0p69 l=1.5
xstp sn mp strack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xstn sp mn strack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xshp sn sp shold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshn sp sn shold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscp strack clkn stail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscn shold clkp stail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstail stail ncml vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=28 ad=16.24 as=16.24 pd=128.24 ps=128.24

* CML TO CMOS
xct ctail ncml vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8
xcip cleft sp ctail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcin cright sn ctail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdl cleft cleft vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdr cright cright vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcml cmirror cleft vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmr swing cright vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcnd cmirror cmirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcno swing cmirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTERS
xi1n square swing vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p square swing vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n out square vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p out square vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cml_div2
