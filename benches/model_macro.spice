* The macro's side of the model's block runs, included by the model's decks ahead of their own
* .control. An op gives the operating point at which model.alone then runs the banks alone
* (model_op), and one AC of the macro with its resonator at band 2, coarse 8, fine 64 gives the
* chip side as total less resonator admittance (model_chip). The deck must hold the resonator
* as xres.
iblock_probe res_n res_p dc 0 ac 1

.control
save res_p res_n v.xres.vterm#branch xdut.vbank vdd
unset wr_singlescale
unset wr_vecnames

* OPERATING POINT FOR THE BANKS ALONE
op
print v(xdut.vbank) v(vdd) v(res_p) v(res_n) > model_op

* CHIP SIDE AT THE REFERENCE CODE
ac lin 161 1.985e9 2.017e9
wrdata model_chip v(res_p,res_n) i(v.xres.vterm)
.endc
