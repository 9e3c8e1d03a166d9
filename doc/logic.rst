Logic
=====

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``nelquo_logic`` at the top and the constants in ``nelquo_pkg``. It runs on one clock, ``clk312`` (312.5 MHz). The word rate of 156.25 MHz is the enable ``word_en``, which is high every second cycle, so there is one clock domain and no generated clock. Every register has an asynchronous reset to a known value, and ``rst_n`` must be released synchronously to ``clk312``. Every output comes straight from a register.

Data path
---------

A 32-bit word is taken from ``word`` at the rising edge that ends a cycle in which ``word_en`` is high. The gearbox launches the rails on the rising edge of ``clk312``: the first half of the word (symbols 0 to 7) on the edge that takes the word, the second half (symbols 8 to 15) on the next edge. ``word[0]`` is sent first, and symbol n is the Gray pair (``word[2n]``, ``word[2n+1]``) with the first bit as the Gray MSB. Rail bit k carries the k-th symbol of its cycle, with ``rail_msb`` = g1 and ``rail_lsb`` = g1 xor g0, so Gray 00, 01, 11 and 10 give the levels -3, -1, +1 and +3.

The PRBS13 generator makes 32 bits a word on b[n] = b[n-1] xor b[n-2] xor b[n-12] xor b[n-13]. Its seed holds the first 13 bits of the sequence, b[0] in bit 12, and resets to 0x1FFF, so the first word after reset starts with thirteen ones followed by 0110110110111100. A write to the seed register restarts the sequence from the new seed. The rails carry PRBS13 while the self-test runs, and afterwards whichever source the control register selects.

The ports, the registers and the bring-up sequence with its word clocks and time-outs are tabled in the README.

Checker
-------

The checker keeps its own copy of the half words that the generator hands to the gearbox and delays it by the latency of the selected phase. The reference therefore comes from the generator, not from the rails, so a gearbox or serializer slot error shows as a mismatch. A decision captured on edge E belongs to the rail byte launched on edge E - latency[k], and the checker registers it together with the two symbols of positions k and k+4 of that byte.

At each phase the checker seeds two 13-bit registers from 13 decisions of each position at the mid code. Both seeds must be non-zero and must equal the MSBs that the reference says were sent. Each position's MSB decisions form the PRBS13 itself, because decimating an m-sequence by 16 gives the same sequence, so the seeded registers then predict every further decision on the same recurrence. Lock is declared after 64 cycles of correct predictions at both positions. A seed that is zero or differs from the reference, or a wrong prediction before lock, starts seeding again. A lock time-out is raised when the checker has not locked 240 word clocks after the settle. Each phase waits 192 word clocks at every change of code (64 at the start, then 96 and 32) before it seeds or checks, because the threshold DAC takes up to 656 ns to settle after a far move. After lock, a wrong prediction, or a decision at code 96 (code 32) that disagrees with the reference symbol being +3 (above -3), raises the check error. The two outer codes reach the LSB rail, which the mid code cannot see.

Offset loop
-----------

With ``cal_en`` high and ``thr_code`` at 64, the sampler inputs are shorted and every decision is counted. ``ofs_trim`` is searched in six binary steps, in offset binary from -32. A step keeps its trial bit when more than half of the 512 decisions of its 128 word clocks are 1, so the result is the largest code at which the decisions are still mostly 1. A higher code raises the sampler's threshold. The range flag is raised when the result is -32 or 31.

Level loop
----------

The level loop measures the levels as they are sent, at the monitor's sampling instant, on live PRBS13. For level L and threshold code c, the flip f(L, c) is the result of the same six-step search of ``ofs_trim``, counting only the decisions whose reference symbol is L during 64 word clocks a step. The first step of each search measures 192 word clocks after the threshold moved to c, and the other steps 16 word clocks after ``ofs_trim`` changed. The outer error is f(+3, 112) - f(-3, 16) and the inner error f(+1, 80) - f(-1, 48). Both are twice the level error in ``ofs_trim`` codes, and the sampler offset cancels in the difference. The loop starts each search with ``ofs_trim`` free, so it does not use the offset loop's code.

The trims are set through a common code s and a split d: ``trim_msb`` = s + d and ``trim_lsb`` = s - 2d, each held to 0 to 31. Moving d by one code moves the outer level by nothing and the inner level by about 4 mV. Each pass searches s in five binary steps on the outer error with d held, then d (-16 to 15, offset binary) in five steps on the inner error with s held. A step keeps its trial bit when the error is 0 or below, that is when the spacing is at or below its target. The loop starts from s = 16 and d = 0 and runs 8 passes. After the last pass the trim range flag is raised if either trim sits at 0 or 31, and the level flag is raised if any of the last four flips sits at -32 or 31. The thresholds are 200 mV apart and ``ofs_trim`` reaches about 60 mV either way, so a flip at the end of its range means a collapsed or misplaced level. Levels that are out of order fail the lock first. ``ofs_trim`` returns to the offset loop's code when the level loop ends.

``model/loops.py`` holds the same algorithm in Python, step for step, for the driver bench. The cocotb case ``python_twin`` runs the RTL and this Python on the same levels and requires the same codes, flips and sequence of trial codes.

Margin scan
-----------

The scan steps ``thr_code`` from 0 to 127 at the phase of register 0x06 with the offset loop's ``ofs_trim``. After 192 word clocks of settling at the first code and 48 at each further code, it compares every decision of the dwell with the reference symbol under three expectations: above -3 (lower eye), above -1 (middle eye) and +3 (upper eye). A code is clean for an eye when no decision disagrees with that eye's expectation. The first and last clean code of each eye are stored, and the eye-closed flag is raised when an eye has no clean code.

Status and mission mode
-----------------------

The self-test ends when a step raises a flag, when a step overruns its time-out, or after the scan. Busy then falls and finished rises, and passed is set only when no flag was raised. The flags and the lock phase stay until the next start, which clears them with the flips and the eyes. The offset loop loads its code into the offset register and the level loop its trims into the trim register, also when they raise a flag, so the codes can be read. Outside the self-test the analog controls come from the registers, ``cal_en`` is low and the rails carry the selected mission source. A reset in the middle of the self-test returns every register and output to its reset value.

Verification
------------

The testbench in ``tb/`` runs the RTL in Icarus (``-g2012``) under cocotb. Once per ``clk312`` cycle, at the falling edge, the harness reads the outputs launched by the rising edge before, calls ``LaneModel.cycle`` of ``model/lane_model.py`` and drives ``mon_dec`` for the next rising edge. The model's threshold follows each change of ``thr_code`` along the threshold DAC's step response from the block run at the corner, so a step that measured before the DAC settled would see the lag. The model's noise is 2 mV rms with seed 1 unless a case says otherwise. ``make trim CORNER=tt`` (also ``ss`` and ``ff``) runs the cases below on ``tests/cases/model_CORNER.json``, three simulators side by side, and prints one line a case, ``failures`` and ``cases``. The ``logic`` bench (``benches/logic.py``, ``make logic``) runs them at tt and then the reset test, which holds ``rst_n`` low with ``word`` and ``mon_dec`` unknown and counts the outputs that are ever x or z in the 256 cycles after release. It then runs the gearbox check (``tb/rail_stream.sv`` given ``+words=``) without cocotb, which writes 0 to the control register so that the gearbox takes ``word``, and sends 316 words: each of the 16 symbols alone at each of its three non-zero values, the four symbols in every slot in rising and falling order, all zeros, all ones, 0x55555555, 0xAAAAAAAA and 256 words of the PRBS13 from its reset seed. Both rail cycles of each word are compared with the data order of the rails, and each word that differs counts once in ``gearbox_failures``. The check takes about a second, and a run that stops or reads fewer rail bytes than it sent fails the bench.

Only the nominal case scans all 128 codes at a dwell of 2,048 word clocks. The other cases test something else and set the dwell to 16 word clocks (64 decisions a code). The last four cases need no model.

.. list-table::
   :header-rows: 1
   :widths: 20 44 36

   * - case
     - condition
     - pass requires
   * - ``nominal``
     - the corner's parameters
     - self-test passed, every eye has a clean code, at most 400,000 word clocks, levels within one DAC code of their thresholds, mission mode afterwards
   * - ``offset_out_of_range``
     - sampler offset of +90 mV, then -90 mV
     - offset flag, ``ofs_trim`` at -32, then 31, self-test stopped at the offset step
   * - ``mon_dec_stuck_low``
     - ``mon_dec`` held low by the testbench from the lock step on (R9)
     - lock time-out at phase 0 and no clean code
   * - ``slot_swap``
     - positions 1 and 6 exchanged (R4)
     - lock step stopped at phase 1
   * - ``slot_late``
     - position 5 a cycle late (R4)
     - lock step stopped at phase 1
   * - ``position_stuck``
     - MSB rail position 6 stuck at 0, then LSB rail position 3 stuck at 1 (T1)
     - lock step stopped at phase 2, then at phase 3
   * - ``lock_step_timeout``
     - phase 1 latency register two cycles long
     - lock time-out at phase 1, mission mode afterwards
   * - ``offset_during_level_trim``
     - sampler offset of +15 mV during level trim (S1)
     - self-test passed, trims within one MSB and two LSB codes of the twin without offset, levels within one code
   * - ``offset_effect_on_level_trim``
     - sampler offset of +15 mV, and none, on one noise seed and stream (S1)
     - both self-tests passed, trims within one MSB and two LSB codes of each other, levels within one code
   * - ``results_cleared_at_new_start``
     - a self-test with +15 mV of offset, then one held in the lock step without reset
     - the second reads back flips of 0 and no clean eye
   * - ``ss_convergence``
     - ss parameters (S2)
     - self-test passed, levels within one code, and the RTL's own last three passes on one point
   * - ``reset_mid_sequence``
     - reset 5,000 word clocks into the level loop, then a new self-test
     - outputs and status at reset values, the new self-test passed
   * - ``python_twin``
     - model with ideal steps and no noise (T4)
     - the RTL and ``model/loops.py`` choose the same ``ofs_trim``, trims and flips, through the same 960 flip steps
   * - ``prbs_known_answer``
     - reset
     - thirteen ones then 0110110110111100, and 20 words equal to ``measure/prbs.py``
   * - ``gearbox_order``
     - ``word`` of 0x00000001, then 0x80000000
     - rails 01 01 then 00 00, and 00 00 then 00 80
   * - ``registers_read_and_write``
     - every setting register
     - reset values, read back as written, settings on the outputs
   * - ``reset_values``
     - reset during offset calibration
     - trims 16, ``thr_code`` 64, ``ofs_trim`` 0, ``cal_en`` low, status 0

The logic bench by ``make logic`` at commit 8b72c76 (bench ``logic`` at tt, model figures, on the model parameters of ``tests/cases`` regenerated at c22fb17 from block runs that hold the drawn driver's extraction, the sampler with its pass-gate copies, the decoupling and the threshold DAC's step response) ran 17 cases with one listed miss and 0 unknown outputs after reset. The nominal case ran the whole self-test in 378,593 word clocks by the RTL's own counter (1,040 offset, 4,160 lock, 104,961 level, 268,432 scan) with trims 14 and 17 and ``ofs_trim`` -1, the levels within 0.22 of a DAC code, and the eyes clean from code 20 to 45, 52 to 77 and 84 to 108. ``offset_during_level_trim`` ended at trims 15 and 15 against the twin's 14 and 14 and passed, where on the earlier parameters it ended at 14 and 17 and missed. ``offset_effect_on_level_trim`` shows that on one noise seed the RTL ends at 14 and 17 without the offset and 15 and 15 with it, both resting points of the loop (design notes, two resting points of the level search). ``ss_convergence`` ended at 7 and 10 with its passes at (8, 0), (8, -1), (8, -1), (8, 0), (7, 0), (7, 0), (8, -1), (8, -1) as common code and split, where the twin without noise holds (7, 0) in all eight, so its last three passes are not on one point. It stays in as written and stands in ``signoff/pending``.

On the schematic driver's parameters, ``make trim CORNER=ss`` and ``CORNER=ff`` at commit 780249f, run for the nominal and offset cases only, and whole at f51be2e with the same codes (ss 15 cases with this one miss, ff 15 cases passed): at ss both ended at trims 8 and 8, where the twin chooses 8 and 5, so the offset case missed there as at tt (levels within 0.31 of a code); at ff the nominal case ended at 21 and 27 and the offset case at 19 and 25 against the twin's 20 and 23, and both passed. At ff the self-test now passes: with the driver's trim centre moved (design notes, LSB weight and trim centre), the loop no longer meets the end of the trim range.

Four more cases run only when named (``python3 tb/trim.py --cases NAME``). They drive ``mon_dec`` from a table of levels in place of the model, compare the RTL with ``model/loops.py`` on a level table with a +15 mV offset and on levels that must raise the level and trim range flags, and check the offset flag and the lock time-out with decisions held low. They expected a 3-cycle latency and the word counts from before the threshold DAC's settle, and all four failed until they took both from the package and the loop twin (design notes, level-table cases after the longer settles).

.. figure:: training_trace.png

   Trial codes of the offset loop, the lock step and the level loop against word clocks, nominal case of the logic bench at tt on the model (CI run of commit 8aa606d), drawn by ``scripts/plot_training.py`` from ``trace_nominal.json``.

The gearbox check found 0 of 316 words mismatched in the logic bench at commit dc3a676 (``signoff sim signoff/nelquo.toml logic --corner tt``, model figures), and the 17 cases printed the same lines as in the CI run of 05ec70c, with the one listed miss and 0 unknown outputs after reset. With ``tests/faults/gearbox_swap.patch`` applied to a copy of that commit (symbols 2 and 3 of every cycle exchanged in the gearbox), the same bench gave 263 of 316 words mismatched and 9 failed cases. Every self-test stopped with a lock time-out and the PRBS13 known answer failed on the rails, while ``gearbox_order``, whose two words set only symbols 0 and 15, passed. The 53 words that passed hold equal symbols in slots 2 and 3 of both cycles. Sign-off judges this fault by the row ``gearbox_failures``, which counts the gearbox check alone, because the row of the cases carries a listed miss.

Implementation
--------------

``flow/run.sh`` takes the RTL to a routed block through the kit's stock OpenROAD-flow-scripts for ihp-sg13g2: synthesis in Yosys with its built-in SystemVerilog reader, floorplan, placement, clock tree, global and detailed routing, and the flow's own extraction and final timing. The settings are in ``flow/config.mk`` and the constraints in ``flow/constraint.sdc``. ``make flow`` runs it once into ``build/flow``. The ``flow`` bench (``benches/flow.py``) runs it in its own folder with 3 threads and reads every figure from the flow's reports: the route log, the corner report written after the final timing by ``flow/report_corners.tcl``, the SDC as that timing session applied it, and the final metrics. A missing or unreadable report fails the bench.

Synthesis maps to the slow cells. Timing is repaired and reported at the kit's two standard-cell corners in one session, slow (``sg13g2_stdcell_slow_1p08V_125C``) and fast (``sg13g2_stdcell_fast_1p32V_m40C``), with a derate of 5 %, early and late, on cells and nets, and a clock uncertainty of 0.1 ns for setup and 0.05 ns for hold. The clock tree keeps Liberty's fanout limit of 8 (``CTS_CLUSTER_SIZE`` 8, ``CTS_BUF_DISTANCE`` 100). The routing tracks lie on the cells' grid, 0.48 um by 0.42 um on Metal1 to Metal5, with a global routing layer adjustment of 0.3. Fillers, without decap cells, are placed before detailed routing.

Port delays count from the mean clock arrival at the registers. After the clock tree the SDC is read again with the tree marked as built, so each port delay takes as its reference pin the register nearest that mean, and setup and then hold are repaired against it. The budgets are:

.. list-table::
   :header-rows: 1
   :widths: 28 26 46

   * - ports
     - delay (min to max)
     - assumption
   * - ``reg_addr``, ``reg_wdata``, ``reg_wr``
     - input 0.1 to 1.0 ns
     - registers of the bus master beside the block
   * - ``word``, ``rst_n``
     - input 0.1 to 1.6 ns
     - logic on ``clk312`` across the die, and for ``rst_n`` a synchroniser, so recovery and removal are timed
   * - ``mon_dec``
     - input 0.2 to 0.6 ns after the falling edge
     - the sampler's last flip-flop (0.2 to 0.33 ns clock to output) and the wire
   * - ``rail_msb``, ``rail_lsb``
     - output, arriving 0.2 to 1.2 ns after the rising edge, captured on the falling edge
     - the window of the ``serializer`` bench
   * - ``reg_rdata``, ``word_en``
     - output 0 to 1.6 ns
     - half the period to the receiving register
   * - ``trim_msb``, ``trim_lsb``, ``thr_code``, ``ofs_trim``, ``mon_phase``, ``cal_en``
     - output 0 to 1.6 ns
     - static codes, timed so that the bits of a code change in the same cycle

The register and port buffer of a rail gave it only about 0.15 ns at the fast corner, and the resizer's hold repair left some rails short of 0.2 ns. Each rail therefore passes two ``sg13g2_dlygate4sd1_1`` gates ahead of its port buffer, inserted after the clock tree, which give the 16 rails the same delay.

The figures below are those of ``signoff sim signoff/nelquo.toml flow -j 1 --out build/bench/flow`` at commit 1861cea. Slack is taken after routing from the flow's extraction, and each corner is timed on its own Liberty.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - value
     - row
   * - ``route_violations``
     - 0
     - at most 0
   * - ``setup_slack_slow_ns``
     - 0.082
     - at least 0
   * - ``hold_slack_slow_ns``
     - 0.217
     - at least 0
   * - ``setup_slack_fast_ns``
     - 0.714
     - at least 0
   * - ``hold_slack_fast_ns``
     - 0.057
     - at least 0
   * - ``derate_pct``
     - 5
     - at least 5
   * - ``cells``
     - 4,784
     -
   * - ``area_um2``
     - 90,491
     -

The die is 449 um square and the cells fill 53 % of the core. Of the 90,491 um2, flip-flops take 42,205 um2 (861 cells), timing repair buffers 8,159 um2 (815) and the clock tree 9,368 um2 (208 buffers and 47 inverters). The bench's wall time was 15.5 minutes, most of it in detailed routing. Runs of the same flow on this machine took from 10 to 19 minutes, depending on the load of other jobs.

Meeting 3.2 ns at the slow corner needed registers in the logic itself. The dwell-derived scan limit (in two stages) and measurement count are registered, and so are the step time-out and the selected latency in the checker. The level loop registers its trims, ``done`` and its flags, the flip search keeps one running sum of votes, the scan compares its count a cycle ahead, and the word counter takes the carry into its upper half from a registered flag. The self-test's codes, flips and eyes are unchanged in every case of the logic bench. The level step now ends one word clock later, so a self-test that reaches the scan counts one word clock more in registers 0x09 and 0x0A. In the logic bench at tt the nominal case counted 376,561 against 376,560 at commit a5f15a9, and the short-scan cases 116,465 against 116,464. A self-test that stops in the offset or lock step counts the same, and so does one stopped by a step time-out, which now acts in the cycle after the last word, a cycle without a word clock.

The synthesis report that ``flow/area.tcl`` writes (``synth_area_by_module.txt``, hierarchy kept, slow cells) shows where the area goes. Its total of 71,297 um2 is below the flat mapping's 77,141 um2 (4,235 cells) because the flow's own mapping works for delay and buffers its nets.

.. list-table::
   :header-rows: 1
   :widths: 50 18 18 14

   * - module
     - flip-flops
     - area (um2)
     - share
   * - checker (``nelquo_checker``)
     - 330
     - 21,960
     - 31 %
   * - level loop with its flip search
     - 106
     - 10,576
     - 15 %
   * - sequencer
     - 117
     - 9,968
     - 14 %
   * - registers
     - 89
     - 7,932
     - 11 %
   * - margin scan
     - 92
     - 7,495
     - 11 %
   * - offset loop (its flip search)
     - 38
     - 4,195
     - 6 %
   * - top level (analog controls, ``word_en``)
     - 27
     - 2,687
     - 4 %
   * - PRBS13 generator
     - 13
     - 2,447
     - 3 %
   * - gearbox
     - 32
     - 2,337
     - 3 %
   * - lock step
     - 18
     - 1,702
     - 2 %
   * - total
     - 862
     - 71,297
     -

Flip-flops take 59 % of the area, at 49 um2 each (``sg13g2_dfrbpq_1`` with its asynchronous reset). The largest group is the checker's history of 14 half-words (224 flip-flops, about 11,000 um2), which ``LATENCY_DEPTH`` sizes for latencies up to 15 cycles where every phase uses 4. The two 24-bit word counters of the sequencer hold 48. The registers that timing added for the scan hold 71, the limit in the sequencer (55) and the measurement count in the scan (16), and the two copies of the dwell among them could be one.
