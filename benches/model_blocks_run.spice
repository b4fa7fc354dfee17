* Block runs of the model, included through benches/model_blocks.spice.
* ngspice runs every .control section in deck order, so a deck that includes this before its own
* .control gets the block runs first. They leave the macro at band 2, coarse 8, fine 64 with
* iblock_probe at ac 1, and leave block_carrier (the macro's carrier at that code, Hz) in the
* const plot.
*
* 22 analyses: one op, then 21 ACs, each with both banks on their own at a new code. The first
* AC also probes the macro with its resonator (model_chip).
*   runs 0 to 20: coarse bank at band 2 coarse 8, coarse 0..7, 9..16, then band 0, 1, 3, 4 at coarse 8
*   runs 0 to 8:  fine bank at codes 0, 16, .. 128
* A deck that sets the variable model_full in a .control section ahead of the include also gets
* the macro at band 2, fine 64 and each coarse code of runs 0 to 16, probed in the same analysis
* as the banks, since every analysis repeats the whole set-up.
* Files, each with frequency, re and im per vector:
*   model_chip                 v(res_p,res_n), i(v.xres.vterm)
*   model_coarse_code<c>       v(alone_coarse_p,alone_coarse_n), i(valone_coarse_p), i(valone_coarse_n)
*   model_coarse_band<b>       the same, at coarse 8 (band 2 is the run of model_coarse_code8)
*   model_fine_code<f>         v(alone_fine_p,alone_fine_n), i(valone_fine_p), i(valone_fine_n)
*   model_full_<c>             as model_chip, with model_full only
.control
save res_p res_n v.xres.vterm#branch xdut.vbank vdd
save alone_coarse_p alone_coarse_n valone_coarse_p#branch valone_coarse_n#branch
save alone_fine_p alone_fine_n valone_fine_p#branch valone_fine_n#branch
unset wr_singlescale
unset wr_vecnames

* LOOP VECTORS
* Made in the const plot, so that they outlive every analysis.
setplot const
let block_hi = @vsup[dc]
let block_run = 0
let block_i = 0
let block_code = 0
let block_band = 0
let block_fine = 0
let block_write = 0
let block_full = 0
let block_probe = 0
let block_carrier = 0
let block_bank = 0
let block_supply = 0
let block_tank_p = 0
let block_tank_n = 0

* BANKS AT THE MACRO'S OPERATING POINT
op
let block_bank = v(xdut.vbank)
let block_supply = v(vdd)
let block_tank_p = v(res_p)
let block_tank_n = v(res_n)
alter valone_supply dc = $&block_supply
alter valone_bank dc = $&block_bank
alter valone_coarse_p dc = $&block_tank_p
alter valone_coarse_n dc = $&block_tank_n
alter valone_fine_p dc = $&block_tank_p
alter valone_fine_n dc = $&block_tank_n

let block_run = 0
while block_run < 21

  * COARSE BANK CODE
  let block_code = 8 + ((block_run gt 0) * (block_run lt 17)) * (block_run - 9 + (block_run gt 8))
  let block_band = 2 + (block_run gt 16) * (block_run - 19 + (block_run gt 18))
  let block_i = 0
  while block_i < 16
    if block_i < block_code
      alter valone_coarse$&block_i dc = $&block_hi
    else
      alter valone_coarse$&block_i dc = 0
    end
    let block_i = block_i + 1
  end
  let block_i = 0
  while block_i < 4
    if block_i < block_band
      alter valone_band$&block_i dc = $&block_hi
    else
      alter valone_band$&block_i dc = 0
    end
    let block_i = block_i + 1
  end

  * FINE BANK CODE
  if block_run < 9
    let block_i = 0
    while block_i < 8
      if block_i < block_run
        alter valone_fine_group$&block_i dc = $&block_hi
      else
        alter valone_fine_group$&block_i dc = 0
      end
      let block_i = block_i + 1
    end
  end

  * MACRO CODE
  let block_full = 0
  if $?model_full
    let block_full = block_run lt 17
  end
  if block_full > 0
    let block_i = 0
    while block_i < 16
      if block_i < block_code
        alter vcoarse$&block_i dc = $&block_hi
      else
        alter vcoarse$&block_i dc = 0
      end
      let block_i = block_i + 1
    end
  end

  * SWEEP
  * The window holds the carrier of every code and corner with a resonator 1000 ppm off, and
  * 200 kHz steps find it to better than 0.001 ppm.
  let block_probe = (block_run eq 0) + block_full
  if block_probe > 0
    alter iblock_probe acmag = 1
    ac lin 161 1.985e9 2.017e9
  else
    alter iblock_probe acmag = 0
    ac lin 5 1.985e9 2.017e9
  end
  if block_run = 0
    wrdata model_chip v(res_p,res_n) i(v.xres.vterm)
    let block_yim = imag(1/v(res_p,res_n))
    meas ac block_fest when block_yim=0 rise=1
    let block_carrier = block_fest
  end
  if block_full > 0
    wrdata model_full_$&block_code v(res_p,res_n) i(v.xres.vterm)
  end

  * FILES
  if block_run < 17
    wrdata model_coarse_code$&block_code v(alone_coarse_p,alone_coarse_n) i(valone_coarse_p) i(valone_coarse_n)
  end
  let block_write = (block_run eq 0) + (block_run gt 16)
  if block_write > 0
    wrdata model_coarse_band$&block_band v(alone_coarse_p,alone_coarse_n) i(valone_coarse_p) i(valone_coarse_n)
  end
  if block_run < 9
    let block_fine = 16 * block_run
    wrdata model_fine_code$&block_fine v(alone_fine_p,alone_fine_n) i(valone_fine_p) i(valone_fine_n)
  end
  let block_run = block_run + 1
end

* MACRO BACK AT COARSE 8
let block_i = 0
while block_i < 16
  if block_i < 8
    alter vcoarse$&block_i dc = $&block_hi
  else
    alter vcoarse$&block_i dc = 0
  end
  let block_i = block_i + 1
end
alter iblock_probe acmag = 1
.endc
