.subckt cml_div2 vdd vss res_p res_n ncml vcmin out

* INPUT COUPLING
* 3 x 3 um MIM into the small preamplifier gates adds about 3 fF across the tank.
xcp res_p inp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn res_n inn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xrp inp vcmin vss sky130_fd_pr__res_high_po_0p35 l=50 ; 55 kohm, about 13 uS on the tank
xrn inn vcmin vss sky130_fd_pr__res_high_po_0p35 l=50

* PREAMPLIFIER
* The loads drop about 0.7 V, so the clock common mode sits near vcmin and the
* clock pairs below the latch pairs stay in saturation.
xrap vdd clkp vss sky130_fd_pr__res_high_po_0p35 l=8
xran vdd clkn vss sky130_fd_pr__res_high_po_0p35 l=8 ; 8.7 kohm
xmap clkn inp atail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xman clkp inn atail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xatail atail ncml vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28 ; 16 x ncml, 160 uA

* MASTER LATCH
* The 6 um pairs run in moderate inversion, and the hold loop gain is about 2.1 at
* every corner with 2 kohm and 200 uA. Wider pairs slow the ring and cost sensitivity.
xrmp vdd mp vss sky130_fd_pr__res_high_po_0p69 l=3.1
xrmn vdd mn vss sky130_fd_pr__res_high_po_0p69 l=3.1 ; 2 kohm
xmtp mn sn mtrack vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xmtn mp sp mtrack vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xmhp mn mp mhold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xmhn mp mn mhold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xmck mtrack clkp mtail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xmckb mhold clkn mtail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xmtail mtail ncml vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6 ; 20 x ncml, 200 uA

* SLAVE LATCH
xrsp vdd sp vss sky130_fd_pr__res_high_po_0p69 l=3.1
xrsn vdd sn vss sky130_fd_pr__res_high_po_0p69 l=3.1 ; 2 kohm
xstp sn mp strack vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xstn sp mn strack vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xshp sn sp shold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xshn sp sn shold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xsck strack clkn stail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xsckb shold clkp stail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xstail stail ncml vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6 ; 20 x ncml, 200 uA

* CML TO CMOS
xct ctail ncml vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; 10 x ncml, 100 uA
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
