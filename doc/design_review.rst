Design review
=============

The plan of the lane was read against the specification before design work. Each finding below was worked as a concrete failing case, and the plan was changed as stated. R1 to R11 come from the first reading, S1 to S3 from a second one, L1 to L6 and T1 to T4 from a reading of the landed lane and of the plan for training, V1 to V9 from a reading of the landed project on the drawn driver (V9, the threshold DAC's string that follows the supply, is left for later work and stated in the README), W1 to W7 from a reading of the release candidate with a clean-clone CI run on a second machine, F1 to F5 from a reading of the plan for the two-tap FFE, and X1 to X6 from a reading of the release candidate's diff and of CI's cost bench by bench, with X7, found while the DAC step bench's cost was cut, and D1 from a reading of the documents. F1 and F4 belong to the FFE's tap check, which is not built yet. The last column names the bench or part that covers the case; a part not built yet stands in ``signoff/pending`` with the case.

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
     - ``logic`` bench and ``make trim`` cases ``slot_swap`` and ``slot_late`` (the self-test stops in the lock step at the faulty phase)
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
     - ``driver`` bench with 16 mismatch samples at every corner running the logic's level loop (rows rlm and rlm_stretch); ``tests/test_loops.py`` with levels placed within one code
   * - R9
     - A decision stream stuck low passed the self-test, because the checker seeded from the all-zero state and no time-out fired.
     - self-test escape
     - The checker rejects an all-zero seed and must lock at the mid code, with a time-out, before the scan. The level loop flags collapsed or out-of-order levels.
     - ``logic`` bench case ``mon_dec_stuck_low`` (lock time-out, no clean code)
   * - R10
     - One 128-symbol window of PRBS13 differs by 9 to 16 % in eye height from the whole sequence.
     - margin on a binding row
     - Model and transistors are compared on exactly the lane's preamble and segment; the whole-sequence model eye is printed apart.
     - ``lane`` bench at every corner (model_eye_agreement on the lane's own preamble and segment); ``model`` bench prints the whole-sequence eye apart (model_eye)
   * - R11
     - The data path from a phase to the pad is about 5.5 FO4 longer than a bare sampler clock path, a spread of about 220 ps from ff to ss.
     - margin
     - The sampler's clock passes a replica of the select gate, mux and pre-driver and then a half-UI delay.
     - ``lane`` bench at every corner (sampling instant against the pad UI centre)
   * - S1
     - With a residual sampler offset of +8 mV and an inner level of 107 mV, averaging the two polarities ties for every level from 92 to 108 mV, so the loop can stop at RLM 0.92. Separate flip codes fail too, because the shared PMOS gates move the inner level by only about 5 mV per LSB code.
     - breaks a row
     - At fixed trims the loop searches ``ofs_trim`` to the flip for each polarity, and half the difference of the two flip points is the level error. The driver bench includes a 15 mV sampler offset in its trim algorithm.
     - ``logic`` bench cases ``offset_during_level_trim`` (a listed miss that the loop's measurement causes, not the offset, see the design notes on two resting points of the level search) and ``offset_effect_on_level_trim`` (the offset's own effect on one noise seed); ``driver`` bench with a 15 mV sampler offset in the loop
   * - S2
     - The shared PMOS gates hold the PMOS currents at 2:1, so alternating LSB and MSB searches chase each other. At ss the passes alternate and end at RLM 0.89 with a false range flag.
     - breaks a row
     - Both trims are searched together at +-300 mV, then at +-100 mV two LSB codes move against each MSB code, which holds the outer level. Range flags are read only after the last pass.
     - ``logic`` bench case ``ss_convergence`` on the RTL's own passes (a listed miss); ``driver`` bench at ss
   * - S3
     - The order in which ``word`` and rail bits are sent was not stated, so a user, the gearbox and the 8:4 could disagree, and the self-seeded checker would still lock.
     - corrupts user data
     - ``word[0]`` is sent first, symbol n is the Gray pair (``word[2n]``, ``word[2n+1]``), and rail bit k carries the k-th symbol of its clk312 cycle.
     - gearbox order tests in ``tests/test_prbs.py`` and the ``logic`` bench case ``gearbox_order``; ``serializer`` bench serial order
   * - L1
     - The PRBS13 reference computed b[n+13] = b[n+12] xor b[n+2] xor b[n+1] xor b[n], the customary generator run backwards, so an instrument set to PRBS13 would not lock on the pad. After thirteen ones the customary sequence continues 0110110110111100.
     - corrupts the test pattern
     - The reference and the RTL generator use b[n] = b[n-1] xor b[n-2] xor b[n-12] xor b[n-13].
     - known-answer tests in ``tests/test_prbs.py`` and the ``logic`` bench case ``prbs_known_answer``
   * - L2
     - DC levels gave RLM 0.983 to 0.993, while the levels the lane sends at symbol centre lost about 4 % at the outer levels only. The gate-drain overlap of the large sources carried the drain steps into pgate and vbn, which nothing holds at 2.5 GBd.
     - breaks a row
     - MIM capacitors from each source gate to the opposite drain of its segment cancel the coupling (symbol-centre to DC ratio 0.936 and 0.977 before, 0.980 and 0.980 after at tt). The level loop trims levels as sent, and the driver bench and the model take levels the same way.
     - ``driver`` bench with 16 mismatch samples on sent levels (rows rlm, rlm_stretch, rlm_untrimmed); ``lane`` rows lane_rlm_pad and lane_rlm_far after trim, with the values at code 16 and at the monitor's instant (lane_rlm_instant) printed
   * - L3
     - The monitor sampled 107 to 160 ps before the pad UI centre.
     - breaks a row
     - The replica delay and the retiming chain were reworked together.
     - row sample_instant at every corner; ``doc/corners.rst`` for the crossings
   * - L4
     - At ss, 1.14 V, -40 C the CMFB margin was 45.9 degrees and the lane's operating point failed at the pad's ESD diode.
     - margin, possible start-up failure
     - The failure is numerical: with a 1 Gohm shunt on every node the same deck reaches the normal state, and a supply-ramp start from a dead H-bridge recovers to that state at every corner and crossing. The resized CMFB amplifier keeps 52.3 degrees there.
     - ``startup`` bench at every corner; ``make crossing BENCH=cmfb CROSSING=ss_cold`` and ``BENCH=startup`` at each crossing (``doc/corners.rst``)
   * - L5
     - At 1.14 V the pad common mode sat 6 to 11 mV inside 0.55 V before the CMFB amplifier's own offset was counted.
     - margin on a binding row
     - Larger CMFB inputs and a mirror at the sources' current density bring the systematic error under 0.7 mV.
     - own rows driver_vcm_low_mismatch and driver_vcm_high_mismatch with 16 samples at every corner
   * - L6
     - At ss, 1.14 V, -40 C the sampler gave no decision and the serializer bench's operating point failed.
     - blocks the self-test at a legal condition
     - The serializer failure was numerical (nodes held only by leakage), and its bench now starts from a supply ramp. The sampler was reworked (see the sampler's design notes). The lane at the ss_cold crossing then found decisions that kept the symbol before; the input pass gates' pmos wells now sit on the pads (design notes, decisions that keep the last symbol at ss and -40 C).
     - serializer rows with ``at = {temp = [-40, 105]}`` at every corner, and the monitor rows at each corner's own temperature with their ``_cold`` rows at -40 C (tt, ss) and ``_hot`` rows at 105 C (tt, ff), among them monitor_history (an inner-level symbol between outer levels of the other sign); the lane at the ss_cold crossing in ``doc/corners.rst``
   * - T1
     - The logic kept one of the two decisions of each clk312 cycle, so four of the eight positions were never checked and a stuck half of an 8:4 stage passed.
     - self-test escape
     - ``mon_dec`` is two bits wide and the lock step checks every phase, at codes 96 and 32 as well as 64.
     - ``logic`` bench case ``position_stuck`` (MSB and LSB positions); ``lane`` row lane_monitor_errors on both decisions
   * - T2
     - Decisions at ph180 and ph270 reach the logic one cycle out of step with ph0 and ph90, so one latency register could not serve all phases.
     - blocks the self-test
     - One latency register for each phase, whose reset values are the sampler bench's figures; the model reads the same constants.
     - ``sampler_timing`` rows monitor_latency0 to 3; ``lane`` row lane_monitor_latency
   * - T3
     - The level step was budgeted at 12,800 word clocks without its offset searches; with them it takes 76,800.
     - breaks a row
     - Each time-out is set from the RTL's own count for its step, and the self-test takes 343,904 word clocks.
     - row selftest on the ``model`` bench; ``logic`` bench case ``lock_step_timeout``
   * - T4
     - A level loop in transient for every mismatch draw would cost 150 to 1,200 CPU minutes.
     - breaks the CI budget
     - The driver bench builds a level table per draw from DC points scaled by the symbol-centre to DC ratio, runs the logic's loop twin on it, and confirms the draw with one transient.
     - ``driver`` bench (26 to 34 s of CPU a sample); ``logic`` bench case ``python_twin`` (RTL and twin choose the same codes)
   * - V1
     - The threshold DAC's outputs see about 96 kohm of string behind 1 pF of kickback capacitor. Stepped from code 16 to 96 at ss it comes within half a code only about 750 ns after the change, while the loops measured 16 word clocks (102 ns) after every move. The model and the lane took the DAC as instant, and with the first flip step forced by the lag the level loop ends at trims 0/31 with the range flag.
     - breaks the self-test on silicon
     - The logic waits ``THR_SETTLE_WORDS`` (192 word clocks, 1,228.8 ns) before the first measurement after every far move of ``thr_code`` (each flip search, the lock step's moves, the scan's first code) and ``SCAN_SETTLE_WORDS`` (48, 307.2 ns) at each further scan code. The self-test takes 378,592 word clocks. The model carries the DAC's step responses, up and down, from a block run at the corner.
     - own rows dac_settle, dac_scan_settle and dac_decisions of the ``dac_step`` bench at every corner and at -40 and 105 C (the windows read from the RTL's package); the self-test on the model with the DAC's response (rows selftest and selftest_pass); with the old 16-word settles the self-test on the new parameters stops in the lock step with a check error
   * - V2
     - Mapped to the kit's slow cells with an ideal clock, no wires and no derate, the logic missed setup at 3.2 ns by 3.12 ns on 258 endpoints. One chain ran from the dwell register through a shift and an add into the 24-bit compare that forms the step time-out and every step's start, the other from the flip search's result through the level loop's error, keep, split, trim clamp and range flag into the flags.
     - blocks the flow rows
     - The scan's limit and measure count are loaded from the dwell through registers, which hold still because the dwell cannot change during the self-test. The time-out, the level loop's done with its trims and flags, and the checker's selected latency are registered, and the flip search keeps one running sum of votes. A self-test that reaches the scan counts one word clock more.
     - the ``flow`` bench's rows route_violations, setup_slow, hold_slow, setup_fast, hold_fast and flow_derate (``flow/run.sh``, the kit's stock OpenROAD flow, 5 % derate); the ``logic`` bench (same codes, flips and eyes in every case)
   * - V7
     - The listed miss ``offset_during_level_trim`` was put down to the offset, but the noise-free twin ends at 14/14 with sampler offsets of 0, +10, +14, +15, +16, +20 and -15 mV, and only +5 mV moves it. At the RTL's resting point the outer flips differ by 1.93 mV, under one trim step, so the measurement picks the side. ``ss_convergence`` asserted on the twin's passes, not on the RTL's.
     - a wrong reason on a pending row; a case that cannot fail
     - The case is kept as written, with its pending reason corrected. A new case runs the RTL twice on one noise seed, with and without the offset. ``ss_convergence`` judges the RTL's own passes. Hysteresis in the level loop was tried as the fourth attempt and not kept (design notes, two resting points of the level search).
     - ``logic`` bench cases ``offset_during_level_trim`` and ``ss_convergence`` (listed misses) and ``offset_effect_on_level_trim``
   * - V3
     - ``measure/levels.py`` and ``measure/lane.py`` took RLM as three times the smallest level step over the span, which charges a single misplaced level half as much as the level separation mismatch ratio of IEEE 802.3, Clause 120D.3.1.2.
     - the quantity behind a binding row
     - One function, ``measure.levels.rlm``, computes min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2) for every RLM figure of the lane and the driver bench, and refuses levels out of order or collapsed. Known answers: -3, -1.2, 1, 3 give 0.80; -300, -90, 100, 300 mV give 0.90; -3.2, -1, 1, 3 give 27/31 = 0.871.
     - ``tests/test_levels.py`` and ``tests/test_lane_levels.py`` (known answers, a misplaced level on either side, an outer against an inner error in both orders, gain and offset, garbled input); every RLM row re-judged in CI
   * - V4
     - The model's error-rate estimate took the phase of the largest eye without noise and folded the jitter in through the waveform's slope at that one point, 25 to 37 ps before the eye's closing edge, so the jitter that reaches the edge was not seen. Doubling the jitter term passed every model test.
     - a printed figure misstates the margin
     - The jitter is integrated over the interpolated waveform at each phase, out to where the jitter beyond could add under 0.1 % of the estimate, and the estimate is quoted at the far-end bathtub's best phase, with the figure at the old phase beside it (-7.8 at 320 ps against -102.2 at 235 ps at tt, model, ``make bathtub`` at 2019186).
     - ``tests/test_bathtub.py`` (a ramp through the threshold against its closed form, doubled jitter, an edge 25 ps from the phase, best phase and width in both orders, garbled input); printed rows model_ber, model_ber_phase, model_ber_eye_phase and model_bathtub_width; the bathtub plot of the datasheet
   * - V5
     - Every bench fed the blocks from ideal supplies and no block held decoupling. With 0.5 nH and 0.1 ohm in each rail and in ground and no decoupling, the pre-driver rail ran from 1.03 to 1.43 V and die ground from -113 to +81 mV at tt.
     - a binding row and device stress, unseen
     - ``analog/decap.sp`` puts NMOS gate capacitors on every rail inside the lane, each half behind an rsil resistor that damps the package resonance, 480 pF and 57,384 um^2 with half again for layout, sized from each rail's measured current pulses. The lane bench feeds every rail and die ground through the stated package, with the channel and far end on board ground.
     - own rows ripple_vdd_drv, ripple_vdd_ser, ripple_vdd_clk, ripple_vdd_smp, ripple_vdd_bias and ripple_ground at every corner (at most 24 mV), every lane row re-judged through the package, printed row decap_area
   * - V6
     - The specification asks for a StrongARM monitor sampler, and ``analog/sampler.sp`` is a double-tail comparator, for the reason of the design notes (Vtn + abs(Vtp) about 1.04 V of 1.14 V at ss and -40 C), but the README did not state the deviation and three notes still described a StrongARM.
     - the specification's part not built as written, unstated
     - The README's deviations section and the datasheet state it with its arithmetic, the notes on alternating decisions, on the offset trim at the cold slow crossing and the model's offset run describe the double-tail, and the item stands in ``signoff/pending`` under ``strongarm`` with its recorded attempts.
     - ``signoff/pending`` key strongarm; the datasheet's deviations
   * - V8
     - The driver bench's trim algorithm read the levels at the UI centre, while the level loop reads them at the monitor's instant, 49 ps before the centre at ff, where the outer levels are less settled, so the bench reported 0.989 and up after trim where the trained lane sends 0.964.
     - margin on the stretch row; the bench did not represent the loop
     - The bench's loop reads the levels at the corner's monitor instant from ``benches/monitor_instant.toml`` (generated from lane runs by ``scripts/monitor_instant.py``), and RLM is judged at the UI centre. The lane prints the drift of its measured instant from the table, held to 5 ps by its own row. With 16 mismatch samples the binding row holds at every corner (0.966 at ff), and the stretch row of 0.98 is missed at ff, where 9 of 16 samples fall below it, because the pad is not settled at the instant. The same draws with the instant at -20 ps end at 0.986 to 0.999 (by hand, not kept), so the fix is a monitor clock about 30 ps later at ff only, which the current-starved half-UI delay, slowest at ss, cannot give. It stands in ``signoff/pending`` as ``monitor:instant_ff``.
     - the ``driver`` bench's rows rlm and rlm_stretch; the ``lane`` rows lane_rlm_pad and lane_rlm_far; row sample_instant_table
   * - also
     - The model's parameter files said ``"kind": "schematic"`` on runs that held the extracted driver, and the comments of ``analog/bias.sp`` and ``analog/driver.sp`` disagreed on the CMFB tail current.
     - a wrong label; a wrong comment
     - ``model/blocks.py`` takes the label from the netlist that was simulated. The bias comment now says 2.5 uA, a quarter of the vbc diode's current, as the driver's does (operating point: 2.52, 2.31 and 2.88 uA at tt, ss and ff, schematic).
     - ``tests/test_model_blocks.py`` (the label from a small netlist)
   * - W1
     - ``calb`` is driven by a minimum inverter into the 500 fF that holds it, and the offset bench searched 1.4 ns after each switch of ``cal_en``, while ``calb`` was still 90 to 93 % of vdd from its rail. With -6 mV added at the pads at ss and -40 C the bench still reported -0.5 mV. The logic waits 192 word clocks, so silicon is not affected.
     - a binding row unmeasured
     - The bench waits 8 samples (12.6 ns) after each switch, against 10.4 ns for ``calb`` to come within 1 % of its rail at ss and 105 C (10.35 to 10.74 ns over 16 mismatch samples), and fails if ``calb`` or ``cal_en`` is further than 1 % of vdd from its rail at the first sample of a search (0.30 % at most over 48 samples). The residual stays at most 4.5 mV at tt, ss and ff over 16 samples, as before the repair, so the sampler is unchanged.
     - the ``sampler`` bench's rows offset and offset_untrimmed; ``tests/test_sampler_bench.py`` and ``tests/test_sampler.py`` (rail checks with the old wait and a slow inverter failing); ``make sampler-known-offset``, which fails unless -6 mV at the pads moves the residual by +6 mV within 1 mV (-0.5 to -0.5 mV with the old wait at ss and -40 C, a failure, and -0.5 to +5.51 mV now)
   * - W2
     - The datasheet printed the self-test's 378,593 word clocks as 2423.00 ms, because 6.4 ns was taken as 6.4e-3 ms.
     - a published figure off by 1000
     - The generator converts word clocks at 6.4 ns to ms once (2.42 ms).
     - ``tests/test_datasheet.py`` (378,593 word clocks give 2.42 ms, 1,000 give 1.00 ms whichever corner holds the longest, a missing value fails)
   * - W3
     - ``tests/test_lane_standins.py`` skipped its lane when the channel netlists were missing.
     - a check that cannot run was skipped
     - The fixture fails with the missing file's name.
     - the test itself, run with ``channel/far_end.sp`` moved away (it failed)
   * - W4
     - Row ``dac_far_threshold`` is judged with the pads at vdd/2, which the lane never holds (3 to 12 mV lower), and the datasheet marked it met without that condition while ``signoff/pending`` gives 6 to 24 mV at the lane's common mode.
     - a figure without its condition
     - The datasheet's electrical line and its row carry the condition and name ``monitor:far_threshold``, and the generator fails if that key leaves the pending list while the row still points at it.
     - ``tests/test_datasheet.py`` (the row's status with and without its pending key); the datasheet
   * - W5
     - ``cal_en`` drives the sampler's 500 fF MIM capacitor, while the SDC loaded every output with 10 fF, so the flow checked neither its slew nor the cell's maximum capacitance.
     - margin
     - The SDC loads ``cal_en`` with 0.55 pF (the capacitor and about 40 fF of gates).
     - the flow bench (routed with 0 violations, slack 0.142 and 0.211 ns slow, 0.705 and 0.057 ns fast, no maximum slew or capacitance violation, 4,902 cells, flow bench at 1e8a60e)
   * - W6
     - The decoupling ties about 38,000 um^2 of thin-oxide gates straight to the rails, with no note on oxide stress or ESD.
     - margin
     - In operation a gate sees at most about 1.28 V at ff against the 1.65 V of the kit's process specification. A fast board ramp rings the package against the decap to 1.83 V (1 ns ramp, ff), so the supplies must rise in 10 ns or longer (1.32 V), which the README and the datasheet state. ESD on the supply pins is left to the chip's supply clamp.
     - design notes, gate-oxide stress on the decoupling (scratch power-up deck of each decap cell at ff and -40 C, not kept)
   * - W7
     - In a clean-clone CI run on a second machine of the same kind, the lane bench at ff did not finish within its 40-minute time-out (block runs 7 minutes, self-test 4, ngspice still running after 29), so every lane row at ff gave no value and CI failed. The lane there cost 1.4 times the ngspice time of the run that came with the commit, and CI is bound by its total CPU as well as by the lane's critical path.
     - CI fails on a slower machine
     - The lane sends no untrimmed block after the segment (96 of 304 symbols, the driver bench gives the RLM before trim), its block runs go three at a time with the longest first, and its transistor run starts at once with the codes of ``benches/lane_codes.toml``, beside the block runs and the self-test, kept only where the self-test finds the same codes. At ff the transistor run took 73,419 Newton iterations against 107,326 (1,077 against 1,442 CPU s), and the bench 1,177 s of wall time against 1,949 s on a loaded machine, with every lane figure within its numerical noise (0.6 mV on the eyes, 0.5 mV on the common mode, 0.001 on RLM, 0.8 mV on the ground ripple). The time step was left as it was, because Gear's method, which removes ff's extra cost, took 5 mV off the far-end eye.
     - the lane bench's printed part times (block runs, self-test, transistor run, each with wall and CPU time) in every run; ``tests/test_lane_standins.py`` and ``tests/test_lane_codes.py`` (a table that disagrees with the self-test stops the early run and runs it again); design notes, lane bench time at ff
   * - F1
     - The pad has a post-cursor of its own: at the monitor's instant the joint -3 to +3 step stands at 0.941 to 0.947 of its end value (model parameters at tt, ss and ff), so with the tap off a +3 after a -3 sits about 20 mV below a +3 after a +3. A tap check that takes difference over sum reads a healthy lane as a reversed tap of about two codes, and a tolerance that passes it also passes a 10/64 tap set to 6/64.
     - the FFE's self-test fails or lets a wrong tap through
     - The check measures a baseline r(0) with the tap off after the scan and judges r(k) - r(0) against the code's weight within one code.
     - not covered yet: the tap check is not built (``signoff/pending``, ffe)
   * - F2
     - With four serializer rails a lane costs about 1.45 times the ngspice time, so a 200 mm lane at every corner beside the 100 mm lane would take CI to about 52 minutes, and choosing one code over three corners needs every corner's block runs inside each per-corner command.
     - budget, a time-out fails CI
     - The route's code is written into a committed table by ``make model-params``, the 200 mm lane runs in CI at ss only, and the post path's clocks are gated while the tap is off so the 100 mm lane keeps its cost.
     - not covered yet: the 200 mm route is built (rows route200_loss and route200_pulse), the lanes on it are not (``signoff/pending``, ffe)
   * - F3
     - The post rails put about 27 % more charge on the pulse that set the vdd_ser decoupling and, on the main clock buffers, about 1.6 times their load, so the vdd_clk and ground ripple at ff would reach about 24 to 25 mV against 24 mV.
     - breaks a row
     - The post path gets its own clock receivers behind a static gate, so the main ones keep their load, and the decoupling on vdd_ser and vdd_clk grows for the tap-on pulses.
     - not covered yet (``signoff/pending``, ffe)
   * - F4
     - ``mon_phase`` k decides positions k and k+4, which only mux input k carries, so a tap check at one phase tests one of the four inputs of each post rail, and 16 flips at four phases would not fit the self-test's budget.
     - self-test escape, or budget
     - The weight is measured at one phase and the +3-after-+3 flip is compared at the three other phases.
     - not covered yet: the tap check is not built (``signoff/pending``, ffe)
   * - F5
     - A code change moves the main and tap NMOS currents at once while the main's PMOS follows through the CMFB alone, so the common mode steps and the outer levels clip for at least 45 ns and settle over about 0.3 us.
     - margin, traffic interrupted
     - The code reaches the bias only through the sequencer's apply step, which waits for the settling that a transistor run of the code step shows.
     - not covered yet (``signoff/pending``, ffe)
   * - X1
     - The lane starts its transistor run with the codes of ``benches/lane_codes.toml`` and runs it again after the self-test where that finds others. A stale table only printed a line, while the block runs and the self-test went back in series with the transistor run (about 90 % of the 40-minute time-out on the slower machine), and the table was stamped with HEAD when written rather than with the run's commit.
     - CI fails by time-out, not by name
     - The lane bench prints ``codes_tabled`` (1 where the table's codes for the corner equal the self-test's, 0 for other codes, a missing corner or an unreadable table) and still finishes its figures with the self-test's codes, so the row ``lane_codes_tabled`` (at least 1, every corner) fails a stale table by name. ``make signoff`` and ``make release`` write ``run_record.json`` (the commit and whether the tree was clean, taken before the run) beside the report, and ``make lane-codes`` takes the commit from it and refuses a missing or garbled record, a changed tree or logs of another run.
     - row ``lane_codes_tabled``; ``tests/test_lane_standins.py`` (a stale table gives 0 and runs again, the same codes give 1, no corner gives 0); ``tests/test_lane_codes.py``; ``tests/test_run_record.py``
   * - X2
     - The early transistor run was stopped only on ``BenchError``. A truncated ``selftest.json`` (``ValueError``) or a missing key (``KeyError``) failed the bench and left a nice-0 ngspice running, and the run was not in its own session, so a time-out left it too.
     - CI robustness
     - The transistor run starts in its own session, is killed as a process group and dies with the bench. The bench stops it on any exit and in a SIGTERM handler before the block runs' pool lets it unwind, and a garbled self-test result fails the bench by name.
     - ``tests/test_lane_early_run.py`` (a stand-in ngspice with a child in its group: truncated result, missing keys, wrong type, KeyboardInterrupt, SIGTERM and SIGKILL of the bench, SIGTERM while a pool job runs, with no process of the group left)
   * - X3
     - ``doc/datasheet.md`` named 3f8d62b for figures of the run at 383a806, because the generator took the last commit that touched a file other than the documents, and ``doc/channel_loss.png`` named no run.
     - a figure with the wrong run
     - ``make signoff`` and ``make release`` write ``run_record.json`` beside each report, and the datasheet names that commit. It fails on a missing or garbled record and refuses a run from a changed tree unless ``make datasheet DIRTY=1``, which names it as such. CI builds the datasheet under the commit that the committed one names and fails when a file that a run reads (every tracked file but ``NOT_SIMULATED`` in ``scripts/datasheet.py``) changed since then. The channel plot names its run.
     - ``tests/test_datasheet.py`` (the commit from the record, missing, garbled and dirty records, sources changed since the run, the channel plot's run); ``tests/test_run_record.py``
   * - X4
     - ``sampler_padcm`` said that the offset row "holds at 4.5 mV worst either way", which was shown only with the clock held in the waits, and nothing showed the trim mirror settled before the decision that follows each code change at ss.
     - a binding row measured on a calibration the logic would not make
     - The trim search waits 16 samples after cal_en rises (25.4 ns, where padcm comes within 0.5 mV after 20.6 ns at ss), and the bench fails when padcm drifts more than 1 mV over the four samples before the first decision. padcm's move over the search follows the trim code (1.45 mV with padcm settled at ff) and is printed. The trim mirror does not settle: trimp, the gate the units share, recovers with about 65 ns at ss, so the search decides 2.2 codes and, with two samples a code, still 1.4 codes from the settled trim after a 16-code step. Two samples a code were not kept, and the mirror stays open as ``sampler_trim_settle`` with its circuit fix (units steered to a dump node).
     - the offset bench's ``padcm_drift_mv`` check and printed ``padcm_move_mv``; ``tests/test_sampler.py``; design notes, offset bench calibration; ``signoff/pending``, sampler_trim_settle
   * - X5
     - The README called 383a806 "the release" while ``strongarm``, a part of the specification not built, stands in ``signoff/pending``, where no release is allowed.
     - a claim the specification forbids
     - The datasheet calls its run the release candidate, with the keys, while ``signoff/pending`` holds a key without a colon (a part or row not done), and the README says the same.
     - ``tests/test_datasheet.py`` (a pending list with ``strongarm`` and ``ffe``, and one with colon keys only); the README
   * - X6
     - CI paid for work twice or without need. ``signoff/driver.toml`` simulated the 48 mismatch draws that the 16-sample rows of ``signoff/nelquo.toml`` already judge on the same extracted decks, the monitor timing rows without a temperature simulated ss at 105 C and ff at -40 C beside the rows that hold those points, the fault ``gearbox_swap`` changed only RTL yet ran the model bench's block runs and self-test at three corners, the DAC step bench broke its time step at a PWL point every 100 ps, and the offset and DAC step benches evaluated the retiming chain, which plays no part in an offset or a threshold.
     - CI cost
     - The drawn blocks' locked rows hold no mismatch. The timing rows run at 7 points, each corner and temperature once. ``gearbox_swap`` fails ``gearbox_failures`` of the logic bench, which counts the gearbox's own cases. The DAC step bench's bursts carry a point every 400 ps and its far-code searches at vdd/2 start from 8 mV. Each cut was held to the bench's figures before it (equal decisions and trim codes, edges within 2 ps, thresholds within 0.25 mV, settle times within 0.2 ns), and a cut that missed was not kept: a 40 ps step in the offset, timing, DAC step and driver benches, a shorter DAC search pre-roll, and the retiming chain as a block of its own, which ran the offset and DAC step benches at 55 % of their CPU but moved two trim codes and a decision. The whole clean-clone ``.ci/run`` costs 11 to 24 % less on one machine (13,230 CPU s at 05ec70c against 10,007 to 11,808 CPU s in three runs after) and 14 % less on a slower one, not the quarter asked, which stands in ``signoff/pending`` as ``ci_time``.
     - ``signoff/driver.toml``; the ``sampler_timing`` rows; fault ``gearbox_swap``; design notes, monitor timing bench time, DAC step bench run time, offset bench calibration, driver bench, retiming chain as a block of its own; ``signoff/pending``, ci_time
   * - X7
     - The DAC step bench's threshold searches decide 8 clock periods after the sampler's clock starts, while its kickback holds the DAC's output common mode about 3.6 mV high and the string pulls it back with about 122 ns. The far-code flip moves about 2 mV a mV of it: at ss and -40 C the flip at code 112 read -0.75 mV from the DAC after 8 periods, +0.75 mV after 32 and +2.25 mV after 64, so ``dac_far_threshold`` was read on an unsettled stimulus.
     - a row met on an unsettled stimulus
     - The bench prints the drift of the period-averaged common mode over the four periods before each search's first decision (``far_cm_drift_mv``) and withholds ``far_threshold_error_mv`` above 0.031 mV. It drifts -0.19 to -0.42 mV at every point, so the row has no figure and stands in ``signoff/pending`` until the searches start from a settled common mode.
     - ``tests/test_dac.py`` (drift of a known exponential, a flat common mode, the worst of several, garbled input); design notes, DAC step bench run time; ``signoff/pending``, nelquo:spec:dac_far_threshold
   * - D1
     - The documents gave neither the alignment of clk312 to ph0 to ph270 that the serializer needs nor the dead time behind ``startup_settle``.
     - a user misled
     - The README and the datasheet state both.
     - ``serializer`` bench (50 ps skew); ``benches/startup.sp``
