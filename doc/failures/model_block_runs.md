# Model block runs beside the macro

The first model_check deck placed the coarse bank and the fine bank on their own beside the
macro, so that one run made the macro's analyses and the banks' together. Every AC of the macro
then took about 30 s of CPU instead of 3.5 s (ngspice alone on copies of the deck at typical,
one thread): 3.8 s with the coarse bank beside it, 27 s with the fine bank. ngspice repeats a
set-up before each analysis whose cost grows as the circuit's transistors times its nodes, and a
second fine bank doubles both. model_check cost about 12 CPU-minutes a corner, and the trim
bench, whose transient carried both banks through every time point, more than 11 minutes before
its post had started.

## Fix

The banks alone are a circuit of their own. The deck prints the macro's operating point
(model_op), and the post writes and runs a second deck from the run's own models, corner, seed
and cells with the banks' sources at that point (`model/alone.py`). The 21 ACs of the banks
alone take under a minute, and model_check fell to about 2.3 CPU-minutes at typical with the
same figures to within 0.001 ppm.
