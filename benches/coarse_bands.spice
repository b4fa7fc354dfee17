* Every coarse code at the bands that the trims kept, fine 64, isel 5, after the trim bench's
* transient (model.trim). The post writes the deck: the trim run's own circuit, then a control
* block that composes `kept` (the bands) and `start` (the model's AC carrier at each kept band's
* coarse codes 0 to 16, in that order), then this file. 1 A AC is injected into res_p by
* iblock_probe.
.control
save res_p res_n v.xres.vterm#branch
let hi = @vsup[dc]

* LOOP VECTORS
* Made before the first analysis so that they live in the const plot.
let m = 0
let b = 0
let i = 0
let j = 0
let k = 0
let id = 0
let root = 0
let fa = 0
let fb = 0

while m < length(kept)
  let b = kept[m]

  * BAND CODE, then coarse 0
  let j = 0
  while j < 4
    if j < b
      alter vband$&j dc = $&hi
    else
      alter vband$&j dc = 0
    end
    let j = j + 1
  end
  let i = 0
  while i < 16
    alter vcoarse$&i dc = 0
    let i = i + 1
  end

  * COARSE CODES 0 TO 16
  * Each window is placed on the model's carrier for the code, so that a step of any size is
  * found; the post reads the macro's own carrier in it.
  let k = 0
  while k <= 16
    if k > 0
      let j = k - 1
      alter vcoarse$&j dc = $&hi
    end
    let root = start[17 * m + k]
    let fa = root - 1e6
    let fb = root + 1e6
    ac lin 201 $&fa $&fb
    * File band_coarse_BKK holds band B and coarse code KK
    let id = 100 * b + k
    wrdata band_coarse_$&id v(res_p,res_n) i(v.xres.vterm)
    let k = k + 1
  end
  let m = m + 1
end
echo "coarse_bands_done = 1"
.endc
