Design review
=============

The plan of the lane was read against the specification before design work. Each finding below was worked as a concrete failing case, and the plan was changed as stated. R1 to R11 come from the first reading, S1 to S3 from a second one. The last column names the bench or part that covers the case; a part not built yet stands in ``signoff/pending`` with the case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The 4:1 retimed input 2 on ph0, the edge on which the 8:4 outputs change, and input 3 on ph90 with only 14 to 75 ps of setup at ss. Either miss reorders slots (about 24 errors in 128 symbols).
     - blocks the lane
     - Inputs 0 and 1 are retimed on ph180 and ph270, inputs 2 and 3 pass a ph180 flip-flop and are retimed on ph0 and ph90, so every retiming edge is at least 400 ps from its data's change.
     - ``serializer`` bench at ss and ff with 50 ps of clock skew (setup and hold slack, serial order)
   * - R2
     - The rails were launched on the edge that opened the 8:4's first half. Slow and fast corners would need different gearbox maps, and no output delay tied the rails to the analog clock.
     - blocks the lane
     - The 8:4 captures all eight bits on the falling edge of clk312, and the SDC constrains the rails as outputs captured by that edge.
     - ``serializer`` bench with rail arrival from 0.2 to 1.2 ns; the flow's slack rows (pending)
   * - R3
     - mon_dec changed on ph180, 0.8 ns before the clk312 edge that captures it, about the logic's clock insertion delay at ss. Static timing saw no path.
     - blocks the self-test
     - A retiming chain carries the decision to the falling edge of clk312, with every edge at least 400 ps from its data's change for each phase selection.
     - ``sampler_timing`` bench (chain slack per mon_phase); the flow's slack rows (pending)
   * - R4
     - PRBS13 decimated by 16 bits is PRBS13 again, so a reordered or stale slot still gave a clean self-seeded PRBS while a quarter of the symbols were wrong.
     - self-test escape
     - A 2-bit phase select reaches each slot, and the checker compares its seed with the generator state advanced by the pipeline latency.
     - logic bench case with swapped or delayed slots (pending, logic not built)
   * - R5
     - A 7-bit DAC at 6.3 mV per code had no zero code, so offset calibration settled 3 mV off.
     - margin
     - 6.25 mV per code with code 64 at zero.
     - ``sampler_timing`` bench (threshold at code 64)
   * - R6
     - An iref-into-rppd common-mode reference reads 0.670 V at ss and 0.535 V at ff, and at 0.60 V with a 112 ohm back-termination the top of the H-bridge had only 0.31 V.
     - breaks a row
     - The CMFB reference is VDD/2 from a matched rppd divider, which leaves 0.41 V on each side at ss.
     - ``driver`` bench at every corner (common mode over the four levels, PMOS source margin at level +3)
   * - R7
     - The channel's common mode is about 26 pF of open-ended line with a quarter-wave resonance near 380 MHz, so a CMFB tuned on a resistive load drops to about 19 degrees.
     - breaks a row
     - A 20 pF tap capacitor and compensation for about 46 pF, with the crossover well below 380 MHz.
     - ``cmfb`` bench with both channel ladders and the far-end pads at every corner; the lane's common mode at symbol centre
   * - R8
     - The level loop read each level to one code, so RLM reached only 0.955 to 0.961 in the worst case, and the driver bench's own search did not represent the logic.
     - margin on a binding row
     - The loop trims to the decision flip at codes 64 +- 16 and 64 +- 48 (exactly 3:1) and the driver bench runs the same algorithm.
     - ``driver`` bench with mismatch (pending, level trim algorithm not built)
   * - R9
     - A decision stream stuck low passed the self-test, because the checker seeded from the all-zero state and no time-out fired.
     - self-test escape
     - The checker rejects an all-zero seed and must lock at the mid code, with a time-out, before the scan. The level loop flags collapsed or out-of-order levels.
     - logic bench case with mon_dec forced low (pending, logic not built)
   * - R10
     - One 128-symbol window of PRBS13 differs by 9 to 16 % in eye height from the whole sequence.
     - margin on a binding row
     - Model and transistors are compared on exactly the lane's preamble and segment; the whole-sequence model eye is printed apart.
     - ``lane`` bench model comparison (pending, model not built)
   * - R11
     - The data path from a phase to the pad is about 5.5 FO4 longer than a bare sampler clock path, a spread of about 220 ps from ff to ss.
     - margin
     - The sampler's clock passes a replica of the select gate, mux and pre-driver and then a half-UI delay.
     - ``lane`` bench at every corner (sampling instant against the pad UI centre)
   * - S1
     - With a residual sampler offset of +8 mV and an inner level of 107 mV, averaging the two polarities ties for every level from 92 to 108 mV, so the loop can stop at RLM 0.92. Separate flip codes fail too, because the shared PMOS gates move the inner level by only about 5 mV per LSB code.
     - breaks a row
     - At fixed trims the loop searches ``ofs_trim`` to the flip for each polarity, and half the difference of the two flip points is the level error. The driver bench includes a 15 mV sampler offset in its trim algorithm.
     - level trim loop and driver bench with mismatch (pending, not built)
   * - S2
     - The shared PMOS gates hold the PMOS currents at 2:1, so alternating LSB and MSB searches chase each other. At ss the passes alternate and end at RLM 0.89 with a false range flag.
     - breaks a row
     - Both trims are searched together at +-300 mV, then at +-100 mV two LSB codes move against each MSB code, which holds the outer level. Range flags are read only after the last pass.
     - level trim loop and driver bench with mismatch (pending, not built)
   * - S3
     - The order in which ``word`` and rail bits are sent was not stated, so a user, the gearbox and the 8:4 could disagree, and the self-seeded checker would still lock.
     - corrupts user data
     - ``word[0]`` is sent first, symbol n is the Gray pair (``word[2n]``, ``word[2n+1]``), and rail bit k carries the k-th symbol of its clk312 cycle.
     - gearbox order tests in ``tests/test_prbs.py``; ``serializer`` bench serial order; the logic's gearbox (pending)
