Level loop: the lsb unit's weight
=================================

The logic bench's level-trim cases judge the RTL's trims against a noise-free twin of the loop. Before this attempt the case ``offset_during_level_trim`` ended at 16/25 (trim_msb/trim_lsb) against the twin's 16/22, on the model parameters of the schematic driver.

Change
   The lsb unit was made 3 % stronger than an msb unit (1.8 mA fixed and 850 um of PMOS source against 1.74 mA and 824 um), and both units carry 3 % more than before, so that the loop's resting points sit near the centre of the trim range at every corner (design notes, LSB weight and trim centre).

Run
   ``make model-params`` for the new parameters, then ``make logic`` at tt (cocotb on the model, model figures).

Result
   The twin then rests at 14/14 at tt, 7/7 at ss and 20/23 at ff, with at least 7 codes to either end of the range. The case ended at 14/17 against 14/14, still outside its tolerance of one MSB and two LSB codes. The change was kept for its range, and the case stayed a listed miss.
