# Phase noise set by the core current's noise

The first phase-noise estimate held only the thermal noise across the tank at the carrier and
read -125.1, -126.3 and -123.3 dBc/Hz at 100 kHz at typical, slow_cold and fast_hot. The carrier
also moves with the core current, by 996 to 1151 Hz per uA (a central difference over isel 4 to
6), so any low-frequency noise of that current frequency-modulates it. With that term the
estimate reads -99.9, -102.7 and -97.6 dBc/Hz, 15 to 21 dB over the specification's -118.

The term comes from pbias. The core's sources copy the bias's reference device 50 times, and
pbias carries only their gates and its wiring, so its noise (109 to 145 nV/rtHz at 100 kHz,
about 545 nV/rtHz at 1 kHz at typical) reaches the core current as 1.2 to 1.7 nA/rtHz. Most of it
is white noise of the bias branch at 100 kHz, not flicker.

## Fix, not yet made

The row stays pending. What we see so far:
- An RC low-pass between the bias and the core's gates needs a corner near 3 kHz for about 30 dB
  at 100 kHz, a time constant of about 50 us, which bias_startup (core current within 5% in
  20 us of the supply ramp) does not allow without a bypass during start-up.
- A larger reference current lowers the noise of pbias as the square root of the current, so a
  tenfold reference (about 0.3 mA more) buys about 10 dB.
- A lower df/dI needs the core's capacitance to move less with its current.
