# Start-up injector left on at slow_cold

**Seen.** With the larger beta multiplier pair (cells of 5182d5e) the pushing bench gave 140 ppm
at slow_cold, where it had given 7.1 ppm. The core current rose from 600 to 748 uA a branch
between 1.71 and 1.89 V (scratch operating points, signoff's slow_cold header, schematic).

**Cause.** The longer pair runs at a lower gate voltage, 0.57 V on ngate at slow_cold against
0.66 V before. The start-up sense device (2/0.5) then no longer sank the current of the long
PMOS that pulls kick up, kick sat at 1.2 V, and the injector stayed half on. It fed the loop a
current that follows vdd. At typical kick sat at 0.2 V, which was harmless at 1.8 V.

**Fix.** xsense is 8/0.5, which holds kick at 11 mV at slow_cold and typical. The pushing bench
then gives 6.4 ppm at slow_cold and 9.0 ppm at typical (signoff sim on the fixed cells). The
operating points at typical and fast_hot at their own supplies are the same as before to four
digits. The injector still turns on when ngate is at 0 V, which the bias_start bench and the
planted fault no_startup_injector cover.
