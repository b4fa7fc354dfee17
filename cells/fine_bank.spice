* 128 fine units in thermometer order, fine0 first. The unit is cells/fine_unit.spice; the
* drawn bank (layout/fine_bank.tcl) places code k by the spread order given there.
.subckt fine_bank vdd vss res_p res_n vbank fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79 fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95 fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111 fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127

xunit0 vdd vss res_p res_n vbank fine0 fine_unit
xunit1 vdd vss res_p res_n vbank fine1 fine_unit
xunit2 vdd vss res_p res_n vbank fine2 fine_unit
xunit3 vdd vss res_p res_n vbank fine3 fine_unit
xunit4 vdd vss res_p res_n vbank fine4 fine_unit
xunit5 vdd vss res_p res_n vbank fine5 fine_unit
xunit6 vdd vss res_p res_n vbank fine6 fine_unit
xunit7 vdd vss res_p res_n vbank fine7 fine_unit
xunit8 vdd vss res_p res_n vbank fine8 fine_unit
xunit9 vdd vss res_p res_n vbank fine9 fine_unit
xunit10 vdd vss res_p res_n vbank fine10 fine_unit
xunit11 vdd vss res_p res_n vbank fine11 fine_unit
xunit12 vdd vss res_p res_n vbank fine12 fine_unit
xunit13 vdd vss res_p res_n vbank fine13 fine_unit
xunit14 vdd vss res_p res_n vbank fine14 fine_unit
xunit15 vdd vss res_p res_n vbank fine15 fine_unit
xunit16 vdd vss res_p res_n vbank fine16 fine_unit
xunit17 vdd vss res_p res_n vbank fine17 fine_unit
xunit18 vdd vss res_p res_n vbank fine18 fine_unit
xunit19 vdd vss res_p res_n vbank fine19 fine_unit
xunit20 vdd vss res_p res_n vbank fine20 fine_unit
xunit21 vdd vss res_p res_n vbank fine21 fine_unit
xunit22 vdd vss res_p res_n vbank fine22 fine_unit
xunit23 vdd vss res_p res_n vbank fine23 fine_unit
xunit24 vdd vss res_p res_n vbank fine24 fine_unit
xunit25 vdd vss res_p res_n vbank fine25 fine_unit
xunit26 vdd vss res_p res_n vbank fine26 fine_unit
xunit27 vdd vss res_p res_n vbank fine27 fine_unit
xunit28 vdd vss res_p res_n vbank fine28 fine_unit
xunit29 vdd vss res_p res_n vbank fine29 fine_unit
xunit30 vdd vss res_p res_n vbank fine30 fine_unit
xunit31 vdd vss res_p res_n vbank fine31 fine_unit
xunit32 vdd vss res_p res_n vbank fine32 fine_unit
xunit33 vdd vss res_p res_n vbank fine33 fine_unit
xunit34 vdd vss res_p res_n vbank fine34 fine_unit
xunit35 vdd vss res_p res_n vbank fine35 fine_unit
xunit36 vdd vss res_p res_n vbank fine36 fine_unit
xunit37 vdd vss res_p res_n vbank fine37 fine_unit
xunit38 vdd vss res_p res_n vbank fine38 fine_unit
xunit39 vdd vss res_p res_n vbank fine39 fine_unit
xunit40 vdd vss res_p res_n vbank fine40 fine_unit
xunit41 vdd vss res_p res_n vbank fine41 fine_unit
xunit42 vdd vss res_p res_n vbank fine42 fine_unit
xunit43 vdd vss res_p res_n vbank fine43 fine_unit
xunit44 vdd vss res_p res_n vbank fine44 fine_unit
xunit45 vdd vss res_p res_n vbank fine45 fine_unit
xunit46 vdd vss res_p res_n vbank fine46 fine_unit
xunit47 vdd vss res_p res_n vbank fine47 fine_unit
xunit48 vdd vss res_p res_n vbank fine48 fine_unit
xunit49 vdd vss res_p res_n vbank fine49 fine_unit
xunit50 vdd vss res_p res_n vbank fine50 fine_unit
xunit51 vdd vss res_p res_n vbank fine51 fine_unit
xunit52 vdd vss res_p res_n vbank fine52 fine_unit
xunit53 vdd vss res_p res_n vbank fine53 fine_unit
xunit54 vdd vss res_p res_n vbank fine54 fine_unit
xunit55 vdd vss res_p res_n vbank fine55 fine_unit
xunit56 vdd vss res_p res_n vbank fine56 fine_unit
xunit57 vdd vss res_p res_n vbank fine57 fine_unit
xunit58 vdd vss res_p res_n vbank fine58 fine_unit
xunit59 vdd vss res_p res_n vbank fine59 fine_unit
xunit60 vdd vss res_p res_n vbank fine60 fine_unit
xunit61 vdd vss res_p res_n vbank fine61 fine_unit
xunit62 vdd vss res_p res_n vbank fine62 fine_unit
xunit63 vdd vss res_p res_n vbank fine63 fine_unit
xunit64 vdd vss res_p res_n vbank fine64 fine_unit
xunit65 vdd vss res_p res_n vbank fine65 fine_unit
xunit66 vdd vss res_p res_n vbank fine66 fine_unit
xunit67 vdd vss res_p res_n vbank fine67 fine_unit
xunit68 vdd vss res_p res_n vbank fine68 fine_unit
xunit69 vdd vss res_p res_n vbank fine69 fine_unit
xunit70 vdd vss res_p res_n vbank fine70 fine_unit
xunit71 vdd vss res_p res_n vbank fine71 fine_unit
xunit72 vdd vss res_p res_n vbank fine72 fine_unit
xunit73 vdd vss res_p res_n vbank fine73 fine_unit
xunit74 vdd vss res_p res_n vbank fine74 fine_unit
xunit75 vdd vss res_p res_n vbank fine75 fine_unit
xunit76 vdd vss res_p res_n vbank fine76 fine_unit
xunit77 vdd vss res_p res_n vbank fine77 fine_unit
xunit78 vdd vss res_p res_n vbank fine78 fine_unit
xunit79 vdd vss res_p res_n vbank fine79 fine_unit
xunit80 vdd vss res_p res_n vbank fine80 fine_unit
xunit81 vdd vss res_p res_n vbank fine81 fine_unit
xunit82 vdd vss res_p res_n vbank fine82 fine_unit
xunit83 vdd vss res_p res_n vbank fine83 fine_unit
xunit84 vdd vss res_p res_n vbank fine84 fine_unit
xunit85 vdd vss res_p res_n vbank fine85 fine_unit
xunit86 vdd vss res_p res_n vbank fine86 fine_unit
xunit87 vdd vss res_p res_n vbank fine87 fine_unit
xunit88 vdd vss res_p res_n vbank fine88 fine_unit
xunit89 vdd vss res_p res_n vbank fine89 fine_unit
xunit90 vdd vss res_p res_n vbank fine90 fine_unit
xunit91 vdd vss res_p res_n vbank fine91 fine_unit
xunit92 vdd vss res_p res_n vbank fine92 fine_unit
xunit93 vdd vss res_p res_n vbank fine93 fine_unit
xunit94 vdd vss res_p res_n vbank fine94 fine_unit
xunit95 vdd vss res_p res_n vbank fine95 fine_unit
xunit96 vdd vss res_p res_n vbank fine96 fine_unit
xunit97 vdd vss res_p res_n vbank fine97 fine_unit
xunit98 vdd vss res_p res_n vbank fine98 fine_unit
xunit99 vdd vss res_p res_n vbank fine99 fine_unit
xunit100 vdd vss res_p res_n vbank fine100 fine_unit
xunit101 vdd vss res_p res_n vbank fine101 fine_unit
xunit102 vdd vss res_p res_n vbank fine102 fine_unit
xunit103 vdd vss res_p res_n vbank fine103 fine_unit
xunit104 vdd vss res_p res_n vbank fine104 fine_unit
xunit105 vdd vss res_p res_n vbank fine105 fine_unit
xunit106 vdd vss res_p res_n vbank fine106 fine_unit
xunit107 vdd vss res_p res_n vbank fine107 fine_unit
xunit108 vdd vss res_p res_n vbank fine108 fine_unit
xunit109 vdd vss res_p res_n vbank fine109 fine_unit
xunit110 vdd vss res_p res_n vbank fine110 fine_unit
xunit111 vdd vss res_p res_n vbank fine111 fine_unit
xunit112 vdd vss res_p res_n vbank fine112 fine_unit
xunit113 vdd vss res_p res_n vbank fine113 fine_unit
xunit114 vdd vss res_p res_n vbank fine114 fine_unit
xunit115 vdd vss res_p res_n vbank fine115 fine_unit
xunit116 vdd vss res_p res_n vbank fine116 fine_unit
xunit117 vdd vss res_p res_n vbank fine117 fine_unit
xunit118 vdd vss res_p res_n vbank fine118 fine_unit
xunit119 vdd vss res_p res_n vbank fine119 fine_unit
xunit120 vdd vss res_p res_n vbank fine120 fine_unit
xunit121 vdd vss res_p res_n vbank fine121 fine_unit
xunit122 vdd vss res_p res_n vbank fine122 fine_unit
xunit123 vdd vss res_p res_n vbank fine123 fine_unit
xunit124 vdd vss res_p res_n vbank fine124 fine_unit
xunit125 vdd vss res_p res_n vbank fine125 fine_unit
xunit126 vdd vss res_p res_n vbank fine126 fine_unit
xunit127 vdd vss res_p res_n vbank fine127 fine_unit
.ends fine_bank
