# Trim fail rule and residual bound

The first controller raised fail only when the fine search ended on code 0 or 128 and the kept
count was more than half the counted step plus one count from the target. The bench judged each
trim against the same half step plus one count.

Both rules ignored the window's quantisation. A count is the true count rounded up or down by the
phase of the 32 ms window, so a decision at a code within one count of the target can go either
way, and the last bracket can lie one code beside the crossing.

- Below a 2-count step, half the step plus one is no bound. On a table with 1.14-count steps and
  unit mismatch, a trim ended 1.71 counts off, which the search cannot do better than with those
  counts, and the bench called it a failure.
- The counted step can exceed the true step by 2 counts. With a 2.5 ppm step, code 128 at
  3.6 ppm can count 3 and code 127 count 7, so the old rule let the part end without fail, 3.6
  ppm off.

## Fix

- fail now rises when the kept fine code's own count is more than 2 counts from the target, at
  any code. A count of 2 or less means a true error under 3 ppm.
- The bench holds every trim to 2 counts where the local fine step is under 3 counts, and to
  half the step plus one above that. The kept code counted no more than the other, and each count
  is within one of its true value, which gives the bound.
- tests/trim_search.py runs the search as the sequencer does on random tables with random window
  phases. The worst residual within reach is 1.97 to 1.99 counts for steps from 1.0 to 3.0
  counts, and no trim that ends without fail is 3 ppm or more off.
