# Output frequency 510 ppm low

**Seen.** With the resonator tuned by AC so that the mid-code carrier of tank_ac sat at
2.000002 GHz, the system bench at typical (run A of the README) ran the carrier at
1999.02 MHz and clk_out at 499.745 MHz, outside the specification's 499.85 to 500.15 MHz.

**Cause.** The oscillation at its steady swing of 0.5 V differential runs below the
small-signal carrier, because the pair's and the banks' capacitances change over the cycle,
and trapezoidal integration at a 2 ps step lowers a 2 GHz oscillation by about 50 ppm by
calculation. The plan asks for a tank that runs at 2 GHz, and the AC carrier is not that.

**Fix.** fm was raised by 2000/1998.98 so that the running macro is on target. The system bench
at typical then gave 2000.04 MHz and clk_out at 500.000 MHz. The AC carrier at mid code now
sits about 510 ppm above 2 GHz, which the relative rows (steps, ranges, pushing) do not see.
