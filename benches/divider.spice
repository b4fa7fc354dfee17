divider: bias, cml_div2, static_div2 and clk_buffer from a 2 GHz tank-like drive, swing stepped down
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param swing_mv = 400
.param tank_cm = 0.70 ; res_p and res_n at the macro's operating point, mid code, typical

* SUPPLY
vsup vdd_pad 0 dc {vdd}
rsup vdd_pad vdd 0.5

* BIAS AT ISEL 5
xbias vdd 0 isel0 isel1 isel2 pbias pcasc vbank ncml vcmin bias
visel0 isel0_drive 0 dc {vdd}
risel0 isel0_drive isel0 500
visel1 isel1_drive 0 dc 0
risel1 isel1_drive isel1 500
visel2 isel2_drive 0 dc {vdd}
risel2 isel2_drive isel2 500
cw_pbias pbias 0 10f
cw_vbank vbank 0 30f

* TANK DRIVE
* About 500 ohm a side, the order of the loaded tank's 1 kohm differential at the carrier.
* No tank capacitance is added, because the resonator tunes it out at 2 GHz and a lone
* capacitor would make a 70 MHz low-pass. Harmonics of the divider's kickback therefore
* see more impedance than in the macro.
vinp drive_p 0 sin({tank_cm} {swing_mv*1e-3} 2e9 0 0 0)
vinn drive_n 0 sin({tank_cm} {swing_mv*1e-3} 2e9 0 0 180)
xrinp drive_p res_p 0 sky130_fd_pr__res_high_po_5p73 l=7.5
xrinn drive_n res_n 0 sky130_fd_pr__res_high_po_5p73 l=7.5
cw_res_p res_p 0 20f
cw_res_n res_n 0 20f

* DIVIDERS AND BUFFER
xcml vdd 0 res_p res_n ncml vcmin clk_1g cml_div2
xstatic vdd 0 clk_1g clk_500m static_div2
xbuffer vdd 0 clk_500m clk_out clk_buffer
cw_clk_1g clk_1g 0 5f
cw_clk_500m clk_500m 0 5f

* CLOCK GENERATOR INPUT
cwire clk_out 0 50f
xload clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_8
cload clk_load 0 10f

.control
save res_p res_n clk_out
* Every step starts from the operating point, where the latches are balanced, so each
* swing must also start the divider.
foreach mv 400 300 200 150 100 75 50 35 25
  alterparam swing_mv = $mv
  reset
  tran 2p 40n 0 5p
  wrdata divider_$mv v(res_p,res_n) v(clk_out)
end
echo "divider_done = 1"
.endc
.end
