* Every coarse code at the bands that the trims kept, fine 64, isel 5, after the trim bench's
* transient (model.trim). The post writes the deck: the trim run's own circuit, then a control
* block that composes `kept` (the bands) and `start` (the model's AC carrier at coarse 0 of each),
* then this file. 1 A AC is injected into res_p by iblock_probe.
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
  * A step at the lightest band is about 200 ppm (400 kHz), so after the first code, placed from
  * the model, a window from 1.5 MHz below to 0.5 MHz above the last carrier holds the next.
  let root = start[m]
  let k = 0
  while k <= 16
    if k > 0
      let j = k - 1
      alter vcoarse$&j dc = $&hi
      let fa = root - 1.5e6
      let fb = root + 0.5e6
    else
      let fa = root - 1.5e6
      let fb = root + 1.5e6
    end
    ac lin 201 $&fa $&fb
    * File band_coarse_BKK holds band B and coarse code KK
    let id = 100 * b + k
    wrdata band_coarse_$&id v(res_p,res_n) i(v.xres.vterm)
    let yim = imag(1/v(res_p,res_n))
    meas ac fest when yim=0 rise=1
    let root = fest
    let k = k + 1
  end
  let m = m + 1
end
echo "coarse_bands_done = 1"
.endc
