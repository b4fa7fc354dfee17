* Block runs of the model on the banks alone (benches/banks_alone.spice), a circuit of its own
* that model.alone writes and runs after the deck, at the deck's corner and operating point.
* 21 ACs, each with both banks at a new code:
*   runs 0 to 20: coarse bank at band 2 coarse 8, coarse 0..7, 9..16, then band 0, 1, 3, 4 at coarse 8
*   runs 0 to 8:  fine bank at codes 0, 16, .. 128
* Files, each with frequency, re and im per vector:
*   model_coarse_code<c>       v(alone_coarse_p,alone_coarse_n), i(valone_coarse_p), i(valone_coarse_n)
*   model_coarse_band<b>       the same, at coarse 8 (band 2 is the run of model_coarse_code8)
*   model_fine_code<f>         v(alone_fine_p,alone_fine_n), i(valone_fine_p), i(valone_fine_n)
.control
save alone_coarse_p alone_coarse_n valone_coarse_p#branch valone_coarse_n#branch
save alone_fine_p alone_fine_n valone_fine_p#branch valone_fine_n#branch
unset wr_singlescale
unset wr_vecnames

* LOOP VECTORS
setplot const
let block_hi = @valone_supply[dc]
let block_run = 0
let block_i = 0
let block_code = 0
let block_band = 0
let block_fine = 0
let block_write = 0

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

  * SWEEP
  * The window holds the carrier of every code and corner with a resonator 1000 ppm off.
  ac lin 5 1.985e9 2.017e9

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
echo "banks_alone_done = 1"
.endc
