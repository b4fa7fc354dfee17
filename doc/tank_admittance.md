# Tank admittance

Each gate of the pair is tied to its own drain through res_high_po (1.41 x 4.4 um) and coupled
to the opposite drain through an 11 x 11.2 um MIM. The coupling corner sits near 300 MHz (the
low-frequency zero of Im(Y) in the table below is at 330 to 340 MHz), so the pair is
diode-connected at DC and the chip side only turns negative well above any latch or relaxation
frequency.

![Tank admittance](tank_admittance.png)

The plot shows the admittance across res_p and res_n with the resonator model in place, at the
two ends of the tank: fast_hot at coarse 0 (lightest tank, highest gm) and slow_cold at
coarse 16 (heaviest tank). Both are AC runs of the schematic with fine 64 and isel 5, swept at
200 points a decade from 1 kHz to 10 GHz, the sweep of the tank_ac bench.

| Quantity | fast_hot, coarse 0 | slow_cold, coarse 16 |
|---|---|---|
| Re(Y) at 1 kHz | +5.4 mS | +5.8 mS |
| Re(Y) negative from | 620 MHz | 600 MHz |
| Low-frequency zero of Im(Y) | 339 MHz, Re(Y) = +2.1 mS | 327 MHz, Re(Y) = +2.5 mS |
| Zero just above fs (falling) | 1.950 GHz, Re(Y) = +2.8 mS | 1.950 GHz, Re(Y) = +2.2 mS |
| Carrier (rising) | 1.995 GHz, Re(Y) = -0.9 mS | 1.995 GHz, Re(Y) = -1.5 mS |
| Growing modes | 1 | 1 |

The low-frequency zero of Im(Y) is where the differential mode of the coupling network would
grow. Its real part stays positive by 2 mS or more at these two ends, so the carrier is the only
growing mode. The margin shrinks as gm rises, which is why tank_extra counts modes at isel 7.

The figures were read from scratch decks equal to tank_ac's log sweep, run on the committed
cells with the tuned resonator. A log sweep of 200 points a decade steps about 23 MHz near
2 GHz, so the frequencies of the two zeros near the carrier are good to that step only. The
carrier itself comes from the window sweeps of tank_ac (of tank_extra for the band codes and the heaviest tank). `tools/plot_tank.py` redraws the
plot from any tank_log file of a tank_ac run.
