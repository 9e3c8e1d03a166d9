Level loop: hysteresis on the trial code
========================================

The loop alternates a common-code search with the split held and a split search with the common code held, and its last pass decides between two resting points within one code of each other. Hysteresis was tried to hold the loop on the first point it reaches.

Change
   A trial code with a flip difference of exactly 0 was kept only at or below the code of the last pass, so a move in either direction needed a difference of at least one code. Scratch copy of the RTL, not kept.

Run
   ``make logic`` at tt, and the level-trim cases at ss and ff, on the scratch copy (cocotb on the model, model figures).

Result
   The nominal passes at tt stayed on (15, -1) from the third pass, but the nominal case and ``offset_during_level_trim`` still ended at 14/17. At ss the offset case went from 8/8, a pass against the twin's 7/7, to 7/10, a miss. At ff it ended at 20/29 against 20/23, and the noise-free twin itself came to depend on the offset (20/26 at 0 and +15 mV, 20/23 otherwise), because the first pass picks the point and hysteresis then holds it. The change was not kept.
