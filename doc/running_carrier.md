# Running carrier against coarse code

The trim bench builds its table from the running carrier at mid code and the model's offsets
against code. Those offsets come from AC block simulations plus a large-signal shift that grows
with the swing squared, and the swing is current limited, so it moves with the tank's load. We
therefore ran the whole macro at coarse 0, 8 and 16 (band 2, fine 64) and recorded its carrier
and swing at each code, so that the model's offsets can be compared with the running macro.

## Bench

`benches/running.spice` (`make running`, `benches/long.toml`, outside CI) runs the macro with the
BVD resonator and trapezoidal integration. Each code is its own transient from the operating
point and the corner's recorded mid-code kick (`benches/steady_state.spice`). The swing at the
end codes differs from the mid-code record by 8 to 11%, and the amplitude settles with a time
constant of about 160 ns, so each run lasts 250 ns and the last 40 ns (about 80 cycles) are kept.
`meas/running.py` takes the carrier from the rising zero crossings of v(res_p,res_n) in that
window, the swing as the mean half-cycle peak (differential), and the envelope's drift as a
straight-line fit scaled to 100 carrier cycles, in percent. Offsets are against coarse 8 at the
same corner.

The maximum step is 4 ps. Trapezoidal integration lowers a carrier by about (omega h)^2/12,
which is 53 ppm at 2 ps and 210 ppm at 4 ps. The codes span only about 2200 ppm of frequency,
so the shift differs between them by under 1 ppm and the offsets keep their value. The
comparison below checks this at mid code.

## Step comparison at typical

We ran the mid code twice from the recorded steady state at typical, for 30 ns at 2 ps and at
4 ps, and compared the last 20 ns (signoff sim of running_step at typical on commit 878fbf6,
schematic).

| Maximum step | Carrier | Swing | Drift over 100 cycles | Time points | CPU seconds |
|---|---|---|---|---|---|
| 2 ps | 2000.1782 MHz | 0.48907 V | +0.646% | 15,021 | 439 |
| 4 ps | 1999.8623 MHz | 0.48901 V | +0.625% | 7,523 | 328 |

The 4 ps carrier is 157.9 ppm below the 2 ps one, against 157 ppm from (omega h)^2/12, and the
swing moves by 0.012%, which by 1950 ppm per V^2 moves a carrier by under 0.01 ppm. The step
therefore shifts every code's carrier by the same 158 ppm to within about 0.3 ppm (the shift
scales with the square of the frequency, and the codes span 0.2%), and the offsets against
coarse 8 are those of a 2 ps run. The absolute carriers in the tables are 158 ppm below a 2 ps
run (the system bench's 2000.18 MHz at typical matches the 2 ps row). The drift here is the
kick's own settling in the first 30 ns, alike at both steps.

## Figures

Every figure is from the schematic. The typical and slow_cold rows are signoff sim of running on
commit 530e028 (`signoff sim benches/long.toml running --samples 0 --corner CORNER`), whose deck
differs from the present one only in comments and in how the list of codes is set. The
carriers are at the 4 ps step, 158 ppm below a 2 ps run. The AC offsets are tank_ac's
coarse range (run T, cells of 5182d5e, doc/crossings.md), whose cells differ from these only by
a start-up sense device that leaves the operating points at typical and fast_hot the same.

### typical

| Coarse code | Running carrier | Swing (peak differential) | Drift over 100 cycles | Offset against coarse 8 | AC offset (tank_ac) | Model's running offset |
|---|---|---|---|---|---|---|
| 0 | 2001.8935 MHz | 0.5313 V | +0.070% | +1019.8 ppm | +1098 ppm | +1037.2 ppm |
| 8 | 1999.8540 MHz | 0.4933 V | +0.037% | 0 | 0 | 0 |
| 16 | 1997.8428 MHz | 0.4519 V | -0.065% | -1005.7 ppm | -1080 ppm | -1019.8 ppm |

### slow_cold

| Coarse code | Running carrier | Swing (peak differential) | Drift over 100 cycles | Offset against coarse 8 | AC offset (tank_ac) | Model's running offset |
|---|---|---|---|---|---|---|
| 0 | 1999.5359 MHz | 0.4483 V | +0.127% | +1054.1 ppm | +1126 ppm | +1071.0 ppm |
| 8 | 1997.4304 MHz | 0.4064 V | +0.018% | 0 | 0 | 0 |
| 16 | 1995.3831 MHz | 0.3626 V | -0.222% | -1025.0 ppm | -1089 ppm | -1037.1 ppm |

### fast_hot

Not run yet. At about 35 CPU minutes a code, a corner takes about 105 CPU minutes, and only two
runs were allowed at a time, so fast_hot did not fit beside the other two corners and the step
comparison. `signoff sim benches/long.toml running --samples 0 --corner fast_hot` fills it in.

### Run cost

| Corner | CPU seconds for code 0, 8, 16 | Time points a code | Whole run (user time, wall) |
|---|---|---|---|
| typical | 2128, 2134, 2049 | 62,523 (1 rejected) | 105.6 CPU minutes, 1 h 45 min |
| slow_cold | 1988, 2044, 2014 | 62,522 (1 rejected) | 101.2 CPU minutes, 1 h 41 min |

The CPU seconds are ngspice's transient time for each code, and the whole run is the user time
of `signoff sim` read by `/usr/bin/time -v`. Each run shared the machine with three to five
other ngspice runs. A time point costs about 33 ms here, so 250 ns at 4 ps takes about
35 CPU minutes, twice what the system bench's cost at 2 ps would suggest.

## Reading

The swing is current limited and falls by 15% (typical) and 19% (slow_cold) from coarse 0 to
coarse 16, about 8 to 11% either side of mid code. The running offsets are therefore smaller than
the AC offsets by 64 to 78 ppm at the end codes, not the 45 ppm expected from a 5% fall of the
swing.

The model's offsets in the tables are its running offsets, `Model.running_offset_ppm`, built
from the block files of model_check at each corner (run X in the README, tree of commit 399d6f8)
with each corner's k and mid-code swing from the trim bench of the same run (1995 and 2036 ppm
per V^2, 0.489 and 0.405 V). They lie 12 to 17 ppm outside the running macro's at the end codes,
because the model's swing, which goes as the inverse of the tank's loss conductance, falls by
only 12% (typical) and 15% (slow_cold) from coarse 0 to 16 where the macro's falls by 15 and 19%.
With the measured swings in place of the model's, the same shift gives the running offsets to
within about 3 ppm (below). The trim bench's residual is judged on the model's own table, so
this error moves the trimmable window by about 15 ppm at its edges, not the residual.

A shift of 1950 ppm per V^2 of swing accounts for these differences to within about 3 ppm. From
the AC offsets and the swings in the tables it gives +1022 and -1004 ppm at typical and +1056
and -1023 ppm at slow_cold, against +1019.8, -1005.7, +1054.1 and -1025.0 ppm measured. The AC
offsets come from older cells and are rounded to 1 ppm, so a closer comparison needs the model's
own figures at the same cells.

The end codes had not quite settled after 250 ns. Their envelopes still moved by 0.07% (typical)
and 0.13 to 0.22% (slow_cold) over 100 cycles, towards the mid-code record, while coarse 8
stayed within 0.04%. If the envelope keeps approaching its final value with the 160 ns amplitude
time constant, the swing has 0.2 to 0.7% left to go, and by the same 1950 ppm per V^2 each end
offset would shrink in magnitude by a further 1 to 4 ppm (about +1018.5 and -1002.9 ppm at
typical, +1051.3 and -1021.0 ppm at slow_cold). This is an estimate, not a measurement. A longer
run, or a kick scaled to each code's own swing, would settle them.
