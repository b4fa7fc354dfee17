* BAW resonator, modified Butterworth-Van Dyke bench model (off-macro)
*
* Ce includes pads and package. Qm = 1000 sets Rm from Lm at fm.
* error_ppm scales fm by (1 + error_ppm/1e6) at fixed Cm.
* vkick steps in series with the motional branch at tkick, which starts the
* resonator mode itself (motional current and Cm voltage), not only the tank nodes.
* Branch currents: i(v.xres.vterm) is the whole resonator, i(v.xres.vmot) the motional arm.
*
* FM TUNING
* fm_typ is set at typical so that the running macro at band 2, coarse 8, fine 64 gives clk_out
* at 500 MHz. First tuned by AC (tank_ac's carrier finder): 2.000957 GHz at fm = 1.9665 GHz, so fm
* became 1.965559 GHz. The system bench then ran 510 ppm low (clk_out 499.745 MHz). The
* oscillation at 0.5 V differential sits below the small-signal carrier, and trapezoidal
* integration at 2 ps lowers it by about 50 ppm by calculation, so fm was raised by
* 2000/1998.98. On the cells of 6da6645 the system bench gives 2000.18 MHz and clk_out at
* 500.035 MHz (signoff sim, typical), while tank_ac gives an AC carrier at mid code of 2001.13 MHz
* (cells of 5182d5e, whose operating point at typical is the same).
* Tuning the AC carrier to 2.000 GHz would put clk_out 475 ppm low, outside the output
* frequency limit, so the running macro sets the tuning.
* With the drawn fine bank in place of the fixed tank MIM, the AC carrier at mid code rose to
* 2002.42 MHz (tank_ac at typical, signoff sim), so fm was scaled by 2000.99/2002.42 to put it
* back where clk_out read 500.000 MHz (2001.13 MHz x 500/500.035).
.subckt bvd a b error_ppm=0 vkick=0 tkick=20p
.param cm_val = 60f
.param qm = 1000
.param fm_typ = 1.965158e9
.param fm = {fm_typ*(1 + error_ppm*1e-6)}
.param lm_val = {1/((2*3.14159265358979*fm)**2*cm_val)}
.param rm_val = {2*3.14159265358979*fm*lm_val/qm}

vterm a n1 dc 0
re n1 n2 0.5
ce n2 b 1.0p

* motional arm
vmot n2 m1 dc 0
lm m1 m2 {lm_val}
cm m2 m3 {cm_val}
rm m3 m4 {rm_val}
vk m4 b pwl(0 0 {tkick} 0 {tkick+10p} {vkick})
.ends bvd
