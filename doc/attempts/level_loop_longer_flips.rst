Level loop: three times the flip measurement
============================================

The level loop reads each level as the median of its samples at the monitor's instant, with 2 mV of noise on 64-word windows. A longer window was tried to see whether averaging alone settles the loop on one resting point.

Change
   Every flip's measure window was made three times as long (192 word clocks) in a scratch copy of the RTL and its bench.

Run
   ``make logic`` at tt on the scratch copy (cocotb on the model, model figures, parameters of the lsb weight change). Not kept.

Result
   The nominal case came to 14/14, with level errors within 0.02 of a code. The case ``offset_during_level_trim`` still ended at 14/17, with the same level errors of -0.42 and +0.18 of a code on the outer and inner levels. The self-test took 466,784 word clocks, past the specification's 400,000. Averaging does not remove the second resting point, because the medians of the outer levels sit about 2 mV inside their means (design notes, two resting points of the level search).
