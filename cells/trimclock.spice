.subckt trimclock vdd vss res_p res_n clk_out isel0 isel1 isel2 band0 band1 band2 band3 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15 fine0
+ fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28
+ fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41
+ fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54
+ fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine64 fine65 fine66 fine67
+ fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79 fine80
+ fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93
+ fine94 fine95 fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105
+ fine106 fine107 fine108 fine109 fine110 fine111 fine112 fine113 fine114 fine115 fine116 fine117
+ fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127

* BIAS AND CORE
xbias vdd vss isel0 isel1 isel2 pbias pcasc vbank ncml vcmin bias
xcore vdd vss res_p res_n pbias pcasc osc_core

* BANKS
xcoarse vdd vss res_p res_n vbank band0 band1 band2 band3 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15 coarse_bank
xfine vdd vss res_p res_n vbank fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22
+ fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35
+ fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48
+ fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61
+ fine62 fine63 fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74
+ fine75 fine76 fine77 fine78 fine79 fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87
+ fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95 fine96 fine97 fine98 fine99 fine100
+ fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111 fine112
+ fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124
+ fine125 fine126 fine127 fine_bank

* DIVIDERS AND BUFFER
xcml vdd vss res_p res_n ncml vcmin clk_1g cml_div2
xstatic vdd vss clk_1g clk_500m static_div2
xbuffer vdd vss clk_500m clk_out clk_buffer

* WIRE LOAD ESTIMATES
* The fine bank's extraction holds its own tank and vbank wiring. What is left is the run from
* the core past the coarse bank to the fine bank's edge, about 150 um of metal 3 each side.
cw_res_p res_p vss 10f
cw_res_n res_n vss 10f
cw_pbias pbias vss 10f
cw_vbank vbank vss 10f
cw_clk_1g clk_1g vss 5f
cw_clk_500m clk_500m vss 5f
.ends trimclock
