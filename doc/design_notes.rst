Design notes
============

Each note records a design failure met while building the lane, with its cause and the fix.

Channel
-------

Internal inductance at DC
   Skin branches fitted to a pure square-root-of-frequency target gave 35 nH of internal inductance at DC, more than the line's own 29 nH. The target was changed to R_dc (sqrt(1 + jw/w_s) - 1), which stays finite (21.7 nH).

Common-mode resonance
   With that internal inductance the line is about 56 ohm at 100 MHz, and the common-mode quarter-wave resonance falls at 362 MHz instead of about 380 MHz. The CMFB bench therefore loads the loop with the ladder itself, not with a lumped 26 pF.

Section dispersion
   48 sections with loss in every section were 8 degrees out of phase at 5 GHz. 96 lossless L-C sections with the loss grouped into 16 blocks cost about as many elements and are within 0.03 dB and 1.8 degrees of the continuous line at 5 GHz.

Negative branches
   A wide search range of the skin coefficient made the least-squares fit return negative branch values. The range was narrowed to 2e-4 to 3e-3 ohm per root hertz, and the fit now stops with a message if any branch comes out negative.

Driver and CMFB
---------------

Shorted trim drains
   The trim units' drain nodes first had the names of the trim ports (tl0 to tl4), which shorted them and gave a wrong LSB current. They were renamed.

Common-mode offset
   The first CMFB amplifier had a current-mirror output whose NMOS mirror sat 0.3 to 0.4 V higher in VDS than its diode, so the common mode was 5 to 11 mV high (0.641 V at ff). A five-transistor OTA, whose output sits within 50 mV of its diode, brought the offset under 1 mV.

Phase margin at the inner levels
   The loop had 66 degrees at level +3 but 37.7 degrees at level +1 at ss. At the inner levels the PMOS sources sit deeper in saturation, which raises the plant gain and lowers the common-mode pole, so crossover rose from 6.5 to 10.9 MHz. The amplifier was cut to a 2.5 uA tail with 2u/2u inputs (about five times less gm), and the cmfb bench now sweeps all four levels and prints the worst.

Trim step
   With trim units equal to the main units each code moved the segment by only 0.93 %, because the source output conductance shrinks as the current rises. The trim units were made 6 % wider.

PMOS headroom
   A 600 um PMOS source left 54 mV above saturation at ss (22 mV at trim code 31). It was widened to 800 um, which leaves 74 mV (40 mV at code 31).

Outer levels short at symbol centre
   Through the pre-drivers and into the channel, the outer levels at symbol centre (ISI fitted out over three pre- and eight post-cursors) reached only 0.936 (tt), 0.949 (ss) and 0.920 (ff) of their dc spread, against 0.977 to 0.979 for the inner levels, so the sent RLM was 0.965, 0.973 and 0.955 at code 16 against 0.989, 0.991 and 0.987 at dc (driver bench, schematic, no mismatch). At the outer levels each segment's top node sits 45 to 80 mV higher and its bottom node 40 to 65 mV lower than at the inner levels, and the gate-drain overlap of the large sources (0.33 pF for each PMOS, 0.17 pF for each NMOS with its trims) carries that step into pgate and vbn. Neither gate is held at 2.5 GBd (pgate hangs on a 1.25 uA amplifier, vbn behind 10 kohm), so they moved 5.5 and 4.3 mV with the level and cut the source currents at the outer levels by about 4 %. At dc the CMFB corrects pgate for each level, which hid the effect. Top and bottom of a segment move in opposite directions, so a MIM capacitor equal to the overlap from each gate to the opposite drain cancels the coupling. With them the ratios are 0.980 and 0.980 (tt), 0.986 and 0.987 (ss), 0.971 and 0.976 (ff), and the sent RLM at code 16 is 0.988, 0.989 and 0.985. In the lane at tt (schematic, 198 symbols fitted the same way at the pad) the sent RLM went from 0.965 to 0.987 at the pad and from 0.964 to 0.983 at the far end, and the far-end eyes from 117.6, 125.2 and 114.2 mV to 123.0, 118.8 and 120.2 mV. In an exploratory run at tt, a 1 nF capacitor on both gates gave a sent RLM of 0.991 and the neutralisation 0.989, so little is left of the coupling.

Trim dump path
   Each trim unit had a dump switch to vdd and an inverter for it, so the unused trim current (15 % of the segments at code 16, about 1 mW) was burnt in the supply. The trims are static while data runs, and an unused unit is now simply left off. With this change and the neutralisation together, the lane at tt (schematic) went from 8.65 to 7.19 mW in the driver supply and from 2.52 to 2.22 pJ/bit. This also removed 35 of the driver's 92 transistors from every simulation.

CMFB amplifier offset
   With 2u/2u inputs and a 2u/1u mirror the common mode sat 3 to 4 mV below the reference without mismatch, because the mirror's diode sat about 80 mV above pgate, and 16 mismatch samples spread it over about 10 mV. Inputs of 4u/4u and a mirror at the current density of the PMOS sources (2u/2.4u) bring the systematic error under 0.7 mV and the spread to 0.566 to 0.573 V at ss. A 2.5u/3u mirror did slightly better on offset but put its pole near the crossover and cost 7 degrees of margin at ss, 1.14 V, -40 C (50.1 degrees).

Operating point at ss, 1.14 V, -40 C
   The lane's transient failed before its first time point at this crossing (time step too small at the pad's ESD diode, after dynamic gmin, true gmin and source stepping had all failed). The failure is numerical. The same lane deck converges to the normal state (common mode 0.569 V, level -293 mV, mux outputs complementary) when ngspice is given option rshunt = 1e12, and a temperature sweep of the operating point from 105 C down needed source stepping at most 5 degree steps and had reached only 0 C after 15 minutes. This suggests nodes that only leakage defines, and leakage nearly vanishes at -40 C. The driver's own start-up run ramps the supplies from zero with every pre-driver input low (the dead H-bridge, common mode at 0 V), then starts data at 3 us. At every corner and crossing it recovers within 1.0 to 1.8 us to the state that the operating point gives (within 0.04 mV), so the loop has no second operating point with complementary data.

Loop-gain bench under a failed loop
   A CMFB with exchanged inputs latches the common mode near the supply, and the loop gain then never reaches 1. The loop-gain bench's crossover measure found nothing and the whole run was void. The bench now prints the margin only when every level has a crossover, the dc loop gain only when its feedback is negative, and the common mode of its operating point in every case.

Level table sweep
   Stepping a trim code in a dc sweep made Newton fail at every point, and each point then took dynamic gmin stepping (about 0.6 s). The driver bench ramps every trim bit and data input between sweep points over four sub-steps, and a point then takes about three iterations. ngspice also takes a source's dc value, not its value at time zero, for a transient's operating point, so each pattern source's dc value is the pattern's first bit.

Level loop resolution
   After trim the sent RLM is 0.992 to 0.999 at tt, 0.989 to 0.999 at ss and 0.981 to 0.998 at ff over 16 mismatch samples, against 0.982 to 0.994 before trim. The worst ff sample lands about 4 mV short on the middle step, which is one step of the inner search (two LSB codes against one MSB code move the middle step by 4 mV) plus the 2 mV ofs_trim quantisation of the flips. The algorithm predicted 0.9825 for that sample from its table and the transient gave 0.9809. At the ff, 1.26 V, -40 C crossing with wcs resistors one of 16 samples ends at 0.977 (table 0.980), below the 0.98 stretch, with the trims at 5 and 11 to pull the 335 mV dc outer levels down to 300 mV. The table takes the sent-to-dc ratio at code 16, and 11 codes away the inner ratio has moved by 0.1 % and the outer one by 0.2 %, which accounts for the rest.

Two resting points of the level search
   The logic bench's case offset_during_level_trim asks for trims within one MSB and two LSB codes of the noise-free loop twin without offset, and it has ended outside: 16/25 against 16/22 (model parameters before the lsb weight change), then 14/17 against 14/14 with the lsb weight and trim centre of the threshold DAC notes. In a scratch copy with three times the flip measurement (192 words, not kept: the self-test would take 466,784 word clocks) the nominal case came to 14/14 with level errors within 0.02 of a code, while the offset case still ended at 14/17 with the same level errors (-0.42 and +0.18 of a code on the outer and inner levels). Averaging alone therefore did not remove it. The search alternates a common code with the split held and a split with the common code held, and each keeps the largest code whose level sits at or below its target. In the nominal case at tt the passes went (common, split) 14/0, 14/-1, 14/0, 15/-1, 14/0, 14/0, 14/0, 15/-1 (make trim, model parameters after the lsb weight change), so the loop moves between two points whose outer levels lie within one code of each other, and the last pass decides; the case's tolerance admits only one of them. A scratch emulation of the loop in Python on the same model at tt (decisions from the model cycle by cycle, not kept) shows why. The flips find the median of each level's samples at the monitor's instant, and the outer levels' samples spread by 9.2 mV rms from intersymbol interference, with the median about 2 mV inside the mean. At 14/14 the outer medians read 297.9 mV against the 300.1 mV target, with the means on target, and at 14/17 they read 300.5 mV with the means 2.5 mV above it, so the loop, which reads medians, finds both points about as close. Over 12 noise seeds and stream starts the loop ended at 14/14 three times, 13/16 three, 15/15 twice and 14/17 four times; with four passes of 144-word measurements (the same 76,800 word clocks) it ended at 14/14 nine times and 14/17 three times. At ff the same 12 runs of the present loop ended at 21/27 seven times against the twin's 20/23 on the level means, which is the RTL's own result there too, so the bias from reading medians is not peculiar to tt. The case stays as written and is listed as a miss. Narrowing it further needs a smaller spread of the outer levels at the monitor's instant or a level step longer than the self-test budget allows.

   The offset does not cause the miss. On the model parameters of the extracted driver, before the threshold DAC's step response was added to them, the noise-free twin ends at 14/14 with sampler offsets of 0, +10, +14, +15, +16, +20 and -15 mV, and at 15/15 only with +5 mV, and at 14/17 the outer spacing lies 1.93 mV above its target, under one offset trim code (1.96 mV). On one noise seed and stream the RTL ends at 14/17 with and without +15 mV (case ``offset_effect_on_level_trim``). Over noise seeds 1 to 7 (scratch cocotb runs at a dwell of 16, not kept) it ended at 14/17 five times and 15/15 twice without the offset, and at 14/17 seven times with it. The loop's reading of medians places the trims. A fourth attempt added hysteresis. A trial code with a flip difference of exactly 0 was kept only at or below the code of the last pass, so a move either way needed a difference of at least one code. The nominal passes at tt then stayed on (15, -1) from the third pass, but the nominal case and the offset case still ended at 14/17. At ss the offset case went from 8/8, a pass against the twin's 7/7, to 7/10, a miss, and at ff it ended at 20/29 against 20/23. The noise-free twin at ff also came to depend on the offset (20/26 at 0 and +15 mV, 20/23 otherwise), because the first pass picks the point and hysteresis then holds it. It was not kept. ``ss_convergence`` now judges the RTL's own passes, and its last three passes at ss were (7, 0), (8, -1) and (8, -1) as common code and split, where the twin without noise holds (7, 0) in all eight, so it is a listed miss too.

Lane
----

Dead H-bridge at the operating point
   The first transistor lane at tt had its pad common mode between 0.89 and 1.08 V and 2 symbol errors. The bench's clocks started low, so at the operating point no 4:1 window was open, both mux outputs sat low, every PMOS switch was off and the NMOS sources pulled both pads to ground while the CMFB drove the PMOS gates to 0 V. The CMFB amplifier (2.5 uA into about 10 pF of PMOS gate) then slewed for microseconds. The bench now starts every clock in the state it has when running, so one window is open at the operating point. The lane then ran with no errors and a common mode of 0.591 to 0.607 V.

Pad best phase
   On the lossy line the pad eye keeps opening late in the UI, so its best phase sits 340 to 380 ps into the 400 ps UI and is no measure of the UI centre. The lane takes the pad UI centre from the zero crossings of symmetric transitions.

Monitor alignment
   With 16 decisions, a delay that matched all but one decision could win by chance, and a long delay could push late decisions past the end of the run. The alignment uses every decision from symbol 16 onward, lets only delays that keep every segment decision compete, and caps the delay at 32 symbols.

UI centre one symbol late
   Sampled at the pad UI centre, the levels with the intersymbol interference fitted out came out near 10 mV on the stand-in lane. The UI centre was found from the symmetric crossings averaged on the circle around the best sampling instant, and with the best phase late in the UI the crossing that starts a symbol wrapped to the one that ends it, so the centre fell one UI late. The sampling instant and the common mode did not show it, because the first is taken on the circle and the second holds at any symbol's centre. The crossings are now averaged around the instant half a UI before the best phase, so the symbol keeps its own start.

Operating point after the double-tail sampler
   With the double-tail sampler the lane's operating point failed at tt, as it already did at ss, 1.14 V, -40 C (time step too small at the pad's ESD diode, after gmin and source stepping). Nodes that only leakage defines stop Newton. A 1 Gohm shunt on every node (``rshunt``) defines them and draws under 1.2 nA, and the lane then starts in its normal state.

Common mode after the trims move
   The lane moved the trims from code 16 to the logic's codes at symbol 92, so that it could print its RLM before and after trim in one run. The common-mode loop needs hundreds of ns to settle after that step, and the segment started 25 ns later, so the pad common mode in the segment read 0.581 to 0.590 V at tt against 0.599 V settled in the driver bench. With the lsb weight change the loop moves the trims further at ss (16 to 8), and the clean-clone CI run of 9e81453 read up to 0.646 V there, 4 mV inside the limit, on a row that asks for the settled common mode. The lane now starts at the logic's codes, so the preamble and the segment run settled from the operating point. For a time it then moved the trims to code 16 four symbols after the segment and printed the RLM of a 96-symbol block there, read while the loop settled. That block was dropped to shorten the run (lane bench time at ff), and the RLM before trim comes from the driver bench.

RLM after trim at the UI centre at ff
   At ff the lane's RLM after trim read 0.967 at the pad UI centre and 0.963 at the far end, against 0.990 and 0.994 before trim (make lane CORNER=ff at 780249f, schematic, trims 21/27 from the RTL on the model). The level loop reads the levels at the monitor's instant, which sits 56 ps before the UI centre at ff, and there the outer levels have reached 0.945 of their dc value against 0.978 for the inner ones (model parameters at ff); by the centre both stand near 0.966. Read at the monitor's instant, the same run's pad levels after trim give RLM 0.985 (0.993 before trim), so the loop placed the levels where it reads them. The lane now prints the RLM at the monitor's instant beside the one at the centre. The cure lies in the sampling instant at ff or in equal settling of outer and inner levels; neither was changed, and the lane's rows at the centre hold at 0.95. At the ff_wcs crossing (make crossing BENCH=lane CROSSING=ff_wcs at 8aa606d, schematic, trims 14/20) the same cause left 0.954 at the pad and 0.950 at the far end, against 0.996 and 0.985 at code 16, and 0.979 at the monitor's instant.

Pre-driver
----------

Load estimate
   The pre-driver was first sized for 60 fF and 40 fF of switch gate. The driver's switches present about 220 fF on each gp net and 100 fF on each gn net, so the edges reached 129 ps at tt and the gp to gn skew 14.5 ps. The final stages were enlarged about 2.5 times, the middle stage went to 7u/14u, and the ratios were retuned against the real driver.

Single-finger PMOS
   A 30 um PMOS drawn as one finger gives 3.3 mA in the kit's model, against about 6.2 mA with 3 to 30 fingers, so trial sizes without fingers had 176 ps edges at ss. Wide devices are now drawn with fingers of about 2.5 um.

Shaping in the middle stages
   Separate middle stages that shaped the crossover by delay loaded the input stage more and pulled the gp and gn delays 20 to 35 ps apart, which dipped the pad common mode by 90 to 120 mV. One shared middle stage with the shaping in the final stage ratios holds the skew to a few ps.

Threshold DAC
-------------

Zero at code 64
   With the two fixed end resistors differing by exactly one step, code 64 read -0.2 mV, because at code 64 the refp and refn strings sit in different switch states with different switch resistance. A difference of 3.65 um instead of 3.9 um puts code 64 within 0.05 mV at every corner.

Targets that follow the supply
   The level loop trims the outer levels to codes 64 +- 48 and the inner ones to 64 +- 16, and the string runs from vdd to vss, so those targets scale with the supply: 315 mV at 1.26 V and 285 mV at 1.14 V against 300 mV at 1.20 V. The self-test on the model stopped at ff with the trim range flag (trims 22/31), and at ss the loop trimmed both segments down to 9/15. A string fed from iref through rppd was planned as the fix, but the block runs show the driver's dc levels at trim 16 within 0.7 % of each other at tt, ss and ff (307.2, 308.3 and 306.1 mV outer), while rppd moves by +9 % (wcs) and -9 % (bcs) against typical (``rppd w=1u l=38u``: 9.83, 10.81 and 8.85 kohm at 25 C). Such a string would move its targets by +-9 %, against +-5 % from the supply, so the string stays on the supply. The trim range had no room for that +-5 % because of the segment weights, see the next note.

LSB weight and trim centre
   (Schematic driver; the drawn driver's lsb unit is 1.5 % over an msb unit instead, see RLM after trim at ff on the extracted driver.) With both segments at 2 mA and trim 16, the sent levels at tt stood at 295.0 and 101.9 mV (untrimmed RLM 0.982 on the model): the lsb segment was about 3 % weak against an msb unit at symbol centre, because the shared pmos gate and the level-dependent settling give the outer levels 0.961 of their dc value against 0.974 for the inner ones. The loop then spent its range on the split: it chose 15/21 at tt, 9/15 at ss and 22/31 at ff, so the lsb trim met its end at ff. The lsb unit now carries 3 % more current than an msb unit (1.8 mA fixed and 850u of pmos source against 1.74 mA and 824u), and both units carry 3 % more than before, so that the loop lands at 14/14 at tt (untrimmed RLM 0.9999 there), 7/7 at ss and 20/23 at ff on the loop's twin, with at least 7 codes to either end of the range (model parameters of make model-params after the change; the twin without noise). The supply rises by about 3 % in the driver.

Settling after a far move
   The string's outputs see about 96 kohm behind the 1 pF kickback capacitors, so a move of 96 codes comes within half a code (3.125 mV) only after 438 to 656 ns, at ff and -40 C and at ss and 105 C (``dac_step`` bench, schematic, before the sampler's pass-gate copies, which bring it to 452 to 672 ns, threshold averaged over each 1.6 ns sampling period). The loops measured 16 word clocks (102 ns) after each move, and the model took the DAC as instant, so CI saw nothing. In a scratch copy with the old 16-word settles, the self-test on parameters that carry the DAC's step response stopped in the lock step with a check error (word clock 1,250 at ss, 1,378 at tt). A faster string would have cost current and larger switches. The logic instead waits 192 word clocks (1,228.8 ns) after every far move, which adds 30,624 word clocks to the self-test.

The one-code step of the scan
   The step from 63 to 64 toggles every bit. Inner string nodes swing for about 30 ns and couple into refp, so the output overshoots by about a code and returns slowly. Going down takes up to 191 ns at ss and 105 C, against up to 142 ns going up, which left 13.5 ns at a 32-word scan settle. The scan now waits 48 word clocks (307.2 ns) a code, which adds 4,064 word clocks. At ff and 105 C this step is only 3.04 mV, with code 64 at -1.56 mV. The model applies the far-move response to every code change, so it does not show this overshoot.

Sampler threshold beyond the DAC at the far codes
   With the pads 20 mV under vdd/2 the flips at codes 16 and 112 lay 25 to 39 mV beyond the DAC's output at every corner and at -40 and 105 C, and with the pads at vdd/2 they lay 71 mV beyond it at tt. The DAC was not the cause. With refp and refn from ideal sources at the DAC's common mode the flip at code 112 stayed 37.75 mV out, and with both sides at the pads' common mode it lay 77.25 mV out (scratch decks at tt, 25 C, schematic, not kept). The pad pair's gates sit behind the input pass gates and move with the comparator's kick, while the reference pair's gates sat straight on the DAC's 1 pF, so the two pairs integrated at different overdrives. The DAC now reaches its pair through copies of the pass gates and of the off calibration switches. The flips then lie within 1.25 mV of the DAC from code 16 to 112 at tt with the pads at vdd/2. Against what the model takes, the far-code error is 0.5 to 2.98 mV at every corner and temperature except ss at -40 C, where it is -4.5 mV (row dac_far_threshold, dac_step bench at 0fa0ca6, schematic). The pairs' gain still follows their common mode, so the flip at code 112 moves about 1.9 mV for each mV that the pads sit below the DAC's common mode (-31 to -44 mV with the pads 20 mV low). The lane's pad common mode sits 3 to 12 mV under vdd/2, which would move the far flips inward by about 6 to 24 mV. A DAC whose common mode follows the pads' would remove that, and was not built.

Far-code threshold at ss and -40 C
   With the pass-gate copies the far codes still flipped 4.5 mV inside the model's threshold at ss and -40 C. The pad pass gates are switched by calb, from a minimum inverter, and by cal_en, from the logic through 1 kohm, while their copies on the DAC side sit on vdd and vss. Every evaluation lifted calb and cal_en by 8 to 9 mV, and in the first 20 to 100 ps the pad pair's gates then had up to 1.3 mV more differential and 2.6 mV less common mode than the threshold pair's (scratch run, DAC at code 112, pads at the same differential). A DAC at half impedance with twice its capacitors, which keeps its settling, reached -3.0 mV and was not kept, because it doubles the DAC's area and current. 500 fF MIM capacitors now hold calb on vdd and cal_en on vss, and the worst error is -1.0 mV there and 0.5 mV at tt and ff (dac_step bench at b51f344, schematic). The far move now settles in 671.6 ns at ss and 105 C against the logic's 1,228.8 ns.

Long time steps in the DAC step bench
   A clocked sampler costs about one CPU second for each simulated nanosecond, so the bench clocks it only in bursts around each checked window. With 5 ns time steps on the clock's plateaus the decisions at code 112 came out wrong in bands, alternated and showed a wake-up transient, which were errors of the simulation. Time steps are held to 100 ps inside the bursts, and the decisions then flip cleanly. Clocking throughout moved the settle times by at most 1.4 ns at ss and 105 C.

Serializer
----------

Slot-dependent delay in the output tree
   The first 4:1 used a NAND3 per slot into a NAND4. At ss the delay differed by up to 47 ps between slots, because the closing input sat at a different place in the NAND4's four-high NMOS stack for each slot, and the bottom device also had to discharge three inner nodes. Each slot now has an identical select gate (NAND2 of ph_k and ph_k+1 complement, then an inverter) driving a pass gate, and the delay spreads only 231 to 240 ps across slots at tt.

q lagging qb
   With the pass gates, q's inverter was first driven from qb, which is kicked by charge sharing when its pass gate opens, so q lagged by about 12 ps. q now has its own small inverter from the slave node, and the skew is under 8 ps at every corner.

Unequal edges at q
   The pass gate pulls its node up more slowly than it pulls it down, so rise and fall at q differed by about 20 ps. The output inverter's NMOS was widened to 3 um against a 4 um PMOS to lower its threshold, and the edges now match within 5 ps.

Slow retiming flip-flop
   A 0.5u/1u C2MOS slave drove 6 um of output inverters, so clock to q was 243 ps at tt. Doubling the slave brought it to 182 ps, at the cost of a longer setup time (186 ps at ss), which still leaves at least 267 ps of slack.

Operating point at ss and -40 C
   At ss, 1.14 V and -40 C the serializer bench stopped at its operating point (time step too small at clk312, every node at nan). The bench started every clock low, so no 4:1 window was open, and the C2MOS masters, the retiming slaves and the select nodes y and yb were held only by sub-picoamp leakage. The fault is numerical. With a 1 Tohm shunt on every node (``.option rshunt=1e12``, tried by hand and not kept) the same deck converged at once, with those nodes between 0.31 and 0.83 V, and five clock receivers alone already needed gmin stepping there. Started from 0 V with a 0.1 ns supply ramp and running clocks (``uic``), the blocks serialize four known words with no error and at least 291 ps of slack at that condition, so no block was changed. Every deck of the bench now starts that way, and the serializer rows run at -40 and 105 C at every corner (ss at -40 C is this condition). Note that with the clocks stopped the stages after those nodes draw static current until the clocks start.

Bench run time
   The bench took 19.9 CPU minutes at tt (the lane took 11.3 on the same machine, both by ``signoff sim`` on the schematic), in 13 flop characterisation runs at a 4 ps step and ten 23 ns rail runs, one for each skew and arrival. The flops are now characterised in six runs at a 20 ps step with one clock receiver, and each setup or hold time is interpolated in log(push-out - 1) between the last failing and the last passing probe, which agrees within 1.5 ps with an eight-step search. One 16.8 ns rail run covers both skews and all five arrivals, because every rail bit takes a different arrival at each launch and clk312 moves from 50 ps early to 50 ps late at the fourth word. A 20 ps step moves the measured crossings by at most 2 ps against a 4 ps one. The bench now takes 51 to 72 CPU seconds of ngspice at each temperature at tt, ss and ff, or 1.8 to 2.3 CPU minutes a corner for both temperatures.

Start-up edges in the bench
   With the supplies ramped from 0 V, the retiming test flop's data inverter rose with its supply and gave one more data edge than the test planned, and the rail inputs charged through their 500 ohm sources at the start. Edges before the first clock are now left out of the measurement.

Phase buffer delay above half a UI
   The phase buffer delay was first taken to the nearest phase edge, which at ss and -40 C (295 ps, more than half the 400 ps UI) was the edge of the previous phase and gave -105 ps. Each source edge is now matched to the first pin edge after it.

Monitor sampler
---------------

StrongARM too slow at ss
   The comparator needed about 0.84 ns to resolve at ss, longer than its evaluation window, because the cross-coupled pair was weak and the tail current small at 1.14 V. Wider tail, input and cross-coupled devices, no reset on the integrating nodes and a sharper sclk edge brought it to about 0.6 ns.

Kickback through the input pass gates
   1u/2u pass gates are weak at mid-rail at ss, so the clock kick (+100 mV of common mode on the input gates) lasted through evaluation and starved the PMOS pair. 3u/6u pass gates cut it to about 45 mV, gone within about 100 ps.

Retiming chain at mon_phase 2
   One fixed p180 hop for phases 0 and 3 left 310 ps at phase 2, because the flip-flops' clock to output (200 to 330 ps) had been underestimated. The hops are now chosen per phase.

Offset trim unit
   A 1 uA unit taken straight from vbs gave 10 mV per code, so a second mirror steps vbs down to 0.125 uA. Plain two's-complement sinks loaded the integrating nodes with up to 63 units at small negative codes and made the step lopsided, so the trim is decoded to sign and magnitude. A 5 mV offset from unequal switch drain load on the two nodes is balanced by a dummy off switch. Negative codes still moved the threshold more than positive ones (3.6 against 2.5 mV per code at ff). The cause was the switches' own capacitance on the integrating nodes, see the offset trim notes below.

Bench time step
   A 1 ps transient step forced 1 ps maximum steps and made each run very slow, and one run with a 4 ps maximum step aborted with a time step too small. The bench used 5 ps and fails on any abort in the log.

Bench time
   The timing bench took about 13 CPU minutes a corner in four runs of one phase selection and a 40-decision threshold ramp at three trim codes, longer than the lane. It now runs once: the four phase selections follow each other by switching mon_phase, and the threshold at code 64 comes from a binary search driven by the bench from the latch output. A maximum step of 20 ps moved the edges by 2 ps at most against 5 ps and ran 2.6 times faster.

Retiming gap at mon_phase 3
   The p180 hop used for mon_phase 3 made its own clock from p180 through two local inverters and then passed two levels of select gates, so at ss its data changed only 396 ps before the falling edge of clk312. The flip-flop now takes p180 and p180b straight from the clock buffer, which raises that gap to 479 ps at ss.

Sampling instant
   The lane put the monitor's sampling instant 137 ps (tt), 107 ps (ss) and 160 ps (ff) before the centre of the pad UI, so the replica path was about 135 ps short at tt. Two more inverters in the half-UI delay add 123, 171 and 89 ps, which would put the instant within -14 to +64 ps, but they moved the decision later against the retiming chain, whose smallest gap at ss then fell to 350 ps (slack 33 ps). An rppd and MIM delay stage in place of the inverters moved even more over corners, because the slow corner also takes the slow resistor and capacitor.

   The missing delay is nearly the same at every corner, because the replica's gates already track the data path. The middle stage of the half-UI delay is therefore current-starved from vbs, whose 10 uA comes from the reference current and not from the process, with both edges starved so that sclk keeps its 0.8 ns evaluation window. At 30 uA the stage added 77, 65 and 70 ps at tt, ss and ff. The comparator of the later notes loads sclk more, and at 25 uA the lane puts the instant within the middle half of the UI at every corner and crossing run (figures in the sampler section of the lane results).

No decision at ss and -40 C
   At ss, 1.14 V and -40 C the latch output stayed at 0 V while the pads stepped by +-20 mV. In the StrongARM the integrating nodes start one PMOS threshold above ground, the cross-coupled PMOS must then open and the outputs must rise past an NMOS threshold, so the input current has to lift dn by about Vtn + abs(Vtp), close to 1.14 V when cold. The outputs reached only 0.61 and 0.34 V in the 0.8 ns window. Input pairs of 10, 15 and 20 um made it worse, because their drains add as much capacitance on dn as they add current. The comparator is now a double-tail: the input stage integrates dn and dp from ground, and a latch with its own tail starts from vdd and is held there by two PMOS on dp and dn until they have risen. It decides in about 0.34 to 0.43 ns at ss and -40 C with the first sizes.

Monitor instant at ff
   With the driver bench trimming at the monitor's instant, its printed RLM after trim falls below 0.98 at ff on 9 of 16 samples (worst 0.966), because at -48.7 ps the outer levels stand at 0.989 of their value at the centre. The same draws trimmed at -20 ps reach 0.986 to 0.999. Three changes of the half-UI delay were measured with the model's block runs at ss and ff (not kept). Starving the middle stage at 20 uA instead of 25 moved the instant from +39.5 to +85.4 ps at ss and from -47.4 to -5.2 ps at ff, with every monitor timing row met at ss, but it leaves 15 ps to the +100 ps row at ss and would put the ss_cold crossing past it. At 15 uA ss reached +141.2 ps. At 20 uA with the fanout loads taken off rep2, ss and ff came to +71.3 and -12.4 ps, only 3 ps closer together. The replica moves with the process more than the data path does, so a later clock at ff alone needs a replica that tracks the data path more closely, which was not built.

Hysteresis from the set-reset latch
   The first double-tail drove a NAND set-reset latch straight from its outputs. The latch's gate load on outa and outb depends on its state, which gave about 15 mV of hysteresis, so a binary search of the threshold stayed on one side. Small inverters now isolate the outputs and drive a NOR latch.

Offset trim through the switches' capacitance
   With the sinks switched at their drains, one code moved the threshold about 10 mV at tt (0.25 mV at code 0, 11.75 mV at code 1), and five times less unit current still gave 10.75 mV. The step came from the unit's node capacitance that the switch adds to dp or dn, not from its current. Units switched at their sources, with their drains always on the nodes, moved the threshold by less than 0.25 mV at 0.2 uA a unit. The trim now steers 1 uA units into two mirror diodes whose outputs sit on dp and dn whatever the code, and gives 2.5 mV at codes +-1 and 18.25 mV at +-8 at tt, the same for both signs. 3 uA always flow in both mirrors, so they settle within one decision.

Calibration common mode
   In calibration the signal pair was only shorted to itself, and the comparator's kick carried the floating gates about 0.2 V above the pads. The code found there left 6.5 mV of offset at the pads on one sample where the untrimmed offset was -6 mV. Both gates now sit on a tap of two 40 kohm resistors across the pads with 100 fF, and the same sample ends 3.5 mV from zero, which is the step of the binary search's last code.

Offset of the latch
   With a 2 um latch pull-down and 2 um hold devices the latch started to regenerate before the input stage had developed its difference, so the latch's own mismatch set the offset. One mismatch sample read -50 mV untrimmed, -58 mV of it from the latch devices alone, and eight samples spread about 30 mV rms, close to the trim range. Wider hold devices cured the offset (-6 mV from the latch at 12 um) but took 0.7 ns or more to decide at ss and -40 C, and a weaker latch tail or a later latch clock did neither. Inputs of 10 um for current, hold devices of 4 um and a 1u/0.26u latch pull-down, which trades gain for matching, read -10 mV untrimmed on the same sample and decide in 0.55 to 0.65 ns at ss and -40 C.

Retiming with two decisions a cycle
   Both decisions of a rail byte must reach the logic in the same clk312 cycle. A decision captured on the falling edge of clk312 and passed to a final flip-flop on the same edge changed 168 ps after that edge at mon_phase 3, so that position now waits half a cycle on the rising edge. The phase decode first named its outputs the wrong way round, and the timing bench's latency check found the swapped bytes at mon_phase 0.

   The first flip-flop ran on the rising edge of sclk through four inverters, which needs every decision 0.4 ns before the end of evaluation. The slower comparator of the previous note decides 0.65 ns after sclk falls at ss and -40 C, and more delay on that clock pushed the flip-flop's output past the next edge. The first flip-flop now runs on rep2 of the next sample, 0.45 ns before sclk falls at ss and -40 C, and the flip-flop on the falling edge of psel follows it directly. A flip-flop on sclk between the two saw its data change 345 ps after its edge at ss and -40 C, so it was left out.

Decisions that keep the last symbol at ss and -40 C
   In the lane at the ss_cold crossing (ss, 1.14 V, -40 C, passives wcs; make crossing BENCH=lane CROSSING=ss_cold at 8aa606d, schematic) 3 of the 32 monitor decisions at code 64 were wrong, at symbols 88, 100 and 188. Each follows a symbol of the other sign (+3 before -1, -3 before +1, -1 before +1) and was decided as that symbol, while the pad eye at the monitor's instant was 150 mV. The sampler_timing bench stepped the pads by +-20 mV, each value held 1 ns before the sampling edge, and passed there. Scratch decks of the sampler alone (not kept), with a +-100 mV symbol between +-300 mV symbols of the other sign, found two causes.

   First, the input pass gates. At the pads' 0.57 V common mode both halves sit near threshold at ss and -40 C, and with the pmos well on vdd the pair had 11.4 kohm, so the comparator's gates followed the pads with about 350 ps: 400 ps after a step from -300 to +100 mV they read 38 mV. The pmos halves now sit in wells on their own pads, free of body effect, at 12u in four fingers (2.6 kohm), and the calibration switches are halved with their pmos well on padcm (9.9 kohm). With that alone the lane at the ss_cold crossing (make crossing BENCH=lane CROSSING=ss_cold on an uncommitted tree with only this change, schematic) still decided 2 of 32 wrong (symbols 120 and 188, each +1 before -3), now as the symbol after: the pad read +108 and +86 mV at sclk and crossed to -3 about 150 ps later, with sclk 44 ps after the UI centre.

   Second, the comparator keeps listening after sclk falls while its first stage integrates: at ss and -40 C the pad had to hold the symbol until 175 ps after the edge (the middle of the next symbol's edge), against 100 ps at tt. The pairs and the tail now have four fingers, the pairs sit in a well on tail, and the latch's hold devices are 3u instead of 4u, which brings it to 120 ps; half-size reset devices would give 110 ps but reset dn and dp more slowly, so they were not taken. A 30 uA half-UI stage in place of 25 uA moved sclk 40 ps earlier at the ss_cold crossing (sampling instant +4.9 ps, no monitor error, in the same kind of uncommitted run) but also 26 ps earlier at ff, where the level loop, which reads the levels at the monitor's instant, then ran trim_lsb to its end (self-test stopped with trim_range, lane RLM after trim 0.944; make lane CORNER=ff on that uncommitted tree, schematic), so the stage stayed at 25 uA. In that trial the faster comparator left the first retiming flip-flop 409 ps from its data change at ff and -40 C against the 400 ps of row monitor_gap, so two minimum inverters now delay its data, by about 40 ps there (477 ps at ff, -40 C with the final sampler).

   With both changes the lane at the ss_cold crossing decided all 32 symbols right at a sampling instant of +42.3 ps (make crossing BENCH=lane CROSSING=ss_cold at f51be2e, schematic), and at ff it ended as before at trims 21/27 with the instant at -56.8 ps. The sampler_timing bench now holds the case with a history run at mon_phase 0: an inner-level symbol between outer levels of the other sign that end and start half a UI from the sampling edge (row monitor_history, at -40 and 105 C). At the ss_cold crossing it gave 12 wrong decisions of 12 with the earlier input pass gates and none after.

Offset bench deciding before the pass gates were on
   calb is driven by a minimum inverter into the 500 fF that holds it on vdd, and comes within 1 % of vdd of its rail 10.4 ns after a switch of cal_en at ss (1.14 V, 105 C), 9.5 ns at ss and -40 C, 7.2 ns at tt and 4.8 ns at ff (no mismatch; 90 % after 6.9 ns at ss and 6.4 ns at ss and -40 C). cal_en, through the logic's 1 kohm, takes 2.8 ns. The offset bench took the first sample of the trim and residual searches 1.4 ns after each switch, with calb still 90 to 93 % of vdd from its rail, so it decided while the pad pass gates (and the calibration switches) were turning on. At the ss_cold crossing the residual search read -0.5 mV with and without -6 mV added at the pads (design review W1). The logic waits 192 word clocks (1,229 ns) after each switch, so only the bench was wrong.

   The bench now waits 8 samples, so the first sample of a search follows 12.6 ns after the switch, 1.2 times the settle at ss and 1.17 times the slowest of its 16 mismatch samples (10.35 to 10.74 ns), and it fails when calb or cal_en lies more than 1 % of vdd from its rail at the first sample of any search, read from the waveform (at most 0.30 % at ss, 0.05 % at tt and 0.04 % at ff over the 16 samples). ``make sampler-known-offset`` runs it without mismatch and again with -6 mV added at the pads from the end of calibration, and fails unless the residual moves by +6 mV within 1 mV, the step between the residual search's results. At the ss_cold crossing it moved from -0.5 to +5.51 mV; at tt, ss and ff from 0.5 to 5.5 mV, 1 mV short because the nominal threshold sits on one of the search's decision points (with -6.5 mV at tt it moved from 0.5 to 6.5 mV). With the first wait the case read -0.5 mV again at ss_cold and failed, but at tt, ss and ff it moved the residual by 6 mV within 1 mV, because there the pmos halves, gated by the faster cal_en, already pass the pads; at those corners only the rail check catches the first wait.

   Over the offset row's 16 mismatch samples the worst residual stayed 4.5 mV at tt, ss and ff (b82f01d and after), and the untrimmed offset 18, 14 and 22 mV, since the untrimmed search runs before any switch; 21 of the 48 residuals moved, by up to 5 mV, and 12 trim codes by one code or more. The row holds, so the sampler is unchanged. Each run now simulates 56 ns instead of 33 ns, and the 48 samples took 3,738 CPU s of ngspice against 2,305 s (78 against 48 s a sample, both on the same loaded machine). At ss one residual reads 0.43 mV, off the search's grid, because the first decision, at the threshold, came late and left its step short.

Offset bench with the clock held in its waits
   The comparator is clocked through both 12.6 ns waits of the offset bench, although their decisions are not used. A scratch copy of the bench ran ph0 only from two periods before the first sample of the trim and residual searches through the period after each search's last, and held it low in between (``signoff sim signoff/nelquo.toml sampler --corner ss``, 16 mismatch samples, schematic, against the same run at 79f4bd5). Two trim codes moved by one code, in samples 13 (-1 to 0) and 14 (-5 to -4), and their residuals from -2.5 to -0.5 mV and from -0.43 to 2.5 mV. The untrimmed offsets and the other 14 samples kept their figures, and calb's settle and its distance from the rail at the first sample of a search moved by no more than 0.01 ns and 0.003 % of vdd, so the comparator's kick barely reaches calb.

   The kick does set the calibration common mode. While the comparator is clocked it holds the tap that the gates sit on in calibration (padcm) about 32 mV under the pads at ss, and with the clock held the tap relaxes toward the pads during the wait. In sample 1 it stood at 0.524 V at the first trim decision (0.533 V with one period ahead of it), against 0.513 V with the clock running, and the two were still 1.2 mV apart at the last. Samples 13 and 14 sit on a decision point of the trim search (in sample 14 the decision at code -4 took 891 ps to resolve against about 500 ps for the others), so that difference gave the other code. Note that padcm also rises by 4 mV during the trim search in the clocked bench, whereas the logic's 1,229 ns wait lets it settle.

   With the 20 ps maximum step kept, holding the clock saved 9 % of the Newton iterations of sample 1 (11,228 against 12,371, ngspice's rusage in a run by hand), and the 16 samples took 1,278 CPU s of ngspice against 1,194 s on the same loaded machine. Time steps of up to 1 ns in the waits, with 100 ps breakpoints inside the bursts as in the DAC step bench, saved 31 % (8,565 iterations) but moved four samples, among them the untrimmed offset of sample 8 (-6 to -2 mV), because the steps inside the searches changed. A burst that ended with a search's last sample also left the register's gate to close on the window's own ramp, so the held value followed the register and the trim ended between codes (-2.22). The bench therefore keeps ph0 running through its waits.

StrongARM with a sampled input
   The StrongARM was tried again with its input moved off the pads' common mode. The pads reach an nmos pair through 5 by 5 um MIM capacitors (42 fF at wcs, 34.6 fF at bcs). While sclk is high the gates are reset to 0.45 V and the plates follow the pads through copies of the double-tail's pass gates. As sclk falls the gates are let go first, the pads are cut and the plates are lifted to vdd, which carries the gates to about 0.79 V at ss, 1.14 V, -40 C. The threshold pair, as wide as the signal pair, sat on a stand-in for a DAC rebuilt for that common mode (96 kohm and 1 pF on each output, a step of 0.667 times vdd/192 to match the sampling divider at ss and -40 C). The figures come from a bench of the comparator alone (uncommitted tree at 6b64cd2, not kept, schematic) at ss, 1.14 V, -40 C and at ff, 1.26 V, 105 C.

   At ss and -40 C it decided +2 and -2 mV about the threshold of codes 16, 64 and 112, 648 ps after sclk fell at code 64 and 741 ps at code 112, with the outputs at least 1.06 V apart when sclk rose. The flips at codes 16 and 112 lay within 1.2 mV of the DAC there. At ff and 105 C it decided code 64 in 258 ps, but the flips at codes 16 and 112 lay 62.3 mV beyond the DAC, so the 2 mV inputs at those codes were decided wrong, and at tt as well. The pads pass a capacitive divider whose gain follows the MIM capacitor and the pair's gate capacitance (0.58 at ss, -40 C against 0.76 at ff, 105 C, read as the pair integrates), while the DAC's pair sees the DAC directly, so no DAC step serves both corners. The far flips also move by 1.8 mV for each mV between the two pairs' common modes (20 mV moved them from 1.2 to 36.9 mV at ss, -40 C), and the gates' common mode follows vdd, the pads and the divider.

   The other figures, at ss, -40 C and at ff, 105 C in that order:

   ========================================  ==================  ==================
   Figure                                    ss, 1.14 V, -40 C   ff, 1.26 V, 105 C
   ========================================  ==================  ==================
   offset at the pads, 16 samples, sigma     23.5 mV             22.5 mV
   offset at the pads, worst                 49.8 mV             48.5 mV
   kT/C at the pads, differential            0.52 mV rms         0.63 mV rms
   symbol must start before sclk falls by    300 ps              100 ps
   symbol may end before sclk falls by       80 ps               20 ps
   kickback into a pad, peak                 3.3 mV              8.5 mV
   kickback between the pads, code 64        0.46 mV             0.41 mV
   kickback between the pads, codes 16, 112  0.99 mV             4.6 mV
   kickback into a DAC output, peak          5.0 mV              5.4 mV
   kickback between the DAC outputs, peak    0.80 mV             0.87 mV
   ========================================  ==================  ==================

   The offset is referred to the pads through the divider, so it is more than twice the double-tail's 14 to 22 mV untrimmed. kT/C was calculated from the capacitor and the divider's gain, not simulated. Charge injection is the same on both sides, and the flip at code 64 without mismatch lay 0.02 mV from zero, so its mismatch is inside the offset samples. The symbol must start 300 ps before sclk falls at ss and -40 C because the plates follow the pads through the pass gates' 2.6 kohm, so a symbol whose edge lies half a UI before the instant was decided as the one before it, the case that monitor_history holds. Each plate returns from vdd to its pad every period, which loads each pad with about 38 kohm to vdd and causes the kick. The comparator and its phase drivers took 0.24 mW at tt (1.2 V, 27 C), 0.39 pJ a decision.

   Two steps on the way were dropped. Plates shorted together after sampling floated, and the pair's own gate charge pulled both gates down by about 0.25 V as the tail opened. 2u gate reset switches left half of the last decision's gate difference at the next sample. The latch regenerates with both outputs near 0.58 V, where both kinds of device sit near threshold, with about 80 ps a time constant at ss and -40 C, so its decision time comes mostly from the latch. The cross-coupled pmos with its well at 0.64 V, from an ideal source, shortened it, but that was not pursued. The double-tail stays.

StrongARM on the direct path
   The fifth attempt keeps both pairs on one path, as the double-tail does. The pads and the threshold DAC reach two pmos pairs through like copies of the double-tail's pass gates, so the far-code threshold follows the DAC whatever the process does to a sampling divider (``analog/strongarm.sp``). The pairs and the cross-coupled pmos sit in an n-well that an rhigh divider holds at 0.71 of vdd, with 100 fF to vdd. The integrating nodes are reset by a pmos follower to about abs(Vtp) above vss instead of to vss, and the latch outputs are reset to vss.

   A pmos pair was chosen because of the well. At ss, 1.14 V, -40 C a 1u/0.13u device with its gate at 0.57 V carried 3.15 uA as nmos, 2.04 uA as pmos with the well on its source, and 4.61 and 5.93 uA as pmos with the well 0.3 and 0.4 V under the source (operating-point sweep, schematic). The nmos body was left on vss. An nmos-input version with its integrating nodes precharged by an nmos follower and its latch pmos in the forward-biased well left the outputs only 0.06 to 0.23 V apart at code 64 at ss and -40 C when sclk rose.

   The well junction is the JUNCAP2 diode of the kit's PSP 103.6 lv pmos (``sg13g2_moslv_parm.lib``, idsatrbot 2.67e-8 A/m2 at 27 C). At ff, 1.26 V, 105 C the divider holds the well at 0.899 V, 0.361 V under vdd, 0.334 V under the pairs' sources and 0.302 V under the integrating nodes while the comparator evaluates, and the well then draws 24 nA (48 pA at tt). These come from operating points with sclk low (schematic), not from the transient. The divider draws about 6 uA. In the transient at ss and -40 C the well moved between 0.78 and 0.91 V with the coupling of the tail and the latch.

   The figures come from ``benches/strongarm_alone.py`` at a747dbb on branch ``strongarm`` (the command of ``make strongarm``, schematic, 16 mismatch samples with seeds 1 to 16). The DAC is a stand-in, ideal levels about vdd/2 behind 96 kohm and 1 pF on each output, and the pads sit at the same common mode. Inputs are the code's threshold +-2 mV.

   ========================================  ==================  ==================  ==================
   Figure                                    ss, 1.14 V, -40 C   tt, 1.2 V, 27 C     ff, 1.26 V, 105 C
   ========================================  ==================  ==================  ==================
   decision time, codes 16 and 112, worst    595 ps              363 ps              228 ps
   decision time, code 64, worst             no decision         346 ps              219 ps
   outputs apart when sclk rises, code 64    0.07 to 0.61 V      1.20 V              1.26 V
   +-2 mV decided right                      none at code 64,    all at code 64,     all
                                             5 of 10 at 16, 112  5 of 10 at 16, 112
   flip from the DAC, codes 16 and 112       (3.8 mV)            3.3 mV              0.70 mV
   offset, 16 samples, sigma                 (19.5 mV)           6.9 mV              15.9 mV
   offset, 16 samples, worst                 (24.1 mV)           -16.5 mV            38.1 mV
   symbol must start before sclk falls by    0 ps                0 ps                0 ps
   symbol must hold after sclk falls for     200 ps              100 ps              50 ps
   kickback into a pad, peak                 1.07 mV             1.83 mV             3.02 mV
   kickback between the pads, peak           0.60 mV             0.56 mV             0.78 mV
   kickback into a DAC output, peak          6.42 mV             7.65 mV             8.55 mV
   kickback between the DAC outputs, peak    1.31 mV             1.68 mV             1.86 mV
   supply, comparator alone                  0.069 mW            0.094 mW            0.131 mW
   energy a decision                         0.11 pJ             0.15 pJ             0.21 pJ
   ========================================  ==================  ==================  ==================

   The figures in parentheses at ss are not valid, because most steps of those searches ended with the outputs less than 80 % of vdd apart (7 of 13 steps at codes 16 and 112, 11 or 12 of 13 in every offset sample), and the bench fails them. The start figure means that a symbol starting 50 ps after sclk falls was decided wrong. At ss and -40 C the hold of 200 ps equals half a UI, the case that row monitor_history holds. The aperture runs use +-100 mV symbols between +-300 mV ones, which the comparator decides at every corner.

   The far-code threshold now follows the DAC at ff to within 0.70 mV, against 62.3 mV for the sampled input. The attempt still fails at ss and -40 C, for the same cause as the first StrongARM. The integrating nodes rise from their mid level within about 400 ps, and the latch outputs then stand near 0.5 to 0.6 V, where both kinds of device sit near threshold, and regenerate too slowly to separate a 2 mV input within the 0.8 ns window. A wider latch (8u pmos with the well on their sources, 4u nmos) did worse (outputs 0.02 to 0.03 V apart at code 64). At tt the far-code flips lie 3.3 mV beyond the DAC, so +-2 mV at codes 16 and 112 are decided wrong. The kick into the DAC's 96 kohm differs between its two outputs at the far codes (1.3 to 1.9 mV between them, against about 0.5 mV between the pads), and with 25 ohm behind the stand-in the flips at tt moved to -0.70 and +0.70 mV (scratch searches, not kept). The double-tail stays.

Benches
-------

Six ways to run ngspice
   Each bench and script first ran ngspice with its own failure check, from any line holding "error" to a list of words, and the channel plot checked only the exit code. They now share one runner (``measure/ngspice.py``) that sets the kit, writes the log beside the deck and fails on an exit code or any error, fatal, abort, time-step or singular-matrix line. In the serializer bench the module first took the name of the bench's own ``ngspice`` function, and the CI run caught it; the module is imported there as ``spice``.

Lane bench time at ff
   In a clean-clone CI run on a slower machine the lane bench at ff did not finish within its 40 minutes: block runs 7 minutes, self-test 4, and ngspice still running after 29. The transistor run carried 96 symbols at trim code 16 after the segment for the lane's own printed RLM before trim, about 30 % of the run. It started only after the block runs and the self-test, and the block runs went two at a time in an order that left the DAC step run to finish alone after the step run. At ff ngspice also takes about 1.5 times its time at tt.

   ngspice's statistics (``rusage``) on the first 30 ns of the lane deck give the reason for the last. Both corners take about 3.5 Newton iterations a time point, but ff took 6,688 time points against 4,248 at tt, 1,475 of them rejected against 383, and 2,455 of its steps lay between 1 and 5 ps against 761. The 10 ps largest step bounds only a quarter of the steps at ff, and 20 ps saved 5 % of the iterations there. With the channel replaced by a short, ff took 20,116 iterations against 17,102 at tt, so the channel's L-C ladder under the faster edges at ff makes about half of the excess and the lane's own edges the rest. Gear's method brought those 30 ns at ff down to tt's cost (15,752 iterations), but it damps the ladder: over the whole run the far-end eye lost 5.1 mV (115.3 against 120.4 mV) and the model's eye error rose from 5.8 to 10.5 %. The time step and the integration method were left as they were.

   The untrimmed block is gone (the driver bench gives the RLM before trim), and the 16-symbol tail carries the monitor's decisions of the segment's last byte, which the bench now requires. The block runs go three at a time, longest first, so they end with the step run. The transistor run starts at once with the codes that ``benches/lane_codes.toml`` holds for the corner, beside the block runs and the self-test, and it is kept only where the self-test finds the same codes. Elsewhere it is stopped and run again after the self-test, and the bench says so.

   At ff, one bench at a time on a machine shared with other runs, the bench took 1,949 s before (block runs 216 s, self-test 150 s, transistor run 1,576 s wall and 1,442 s of cpu, at b82f01d) and 1,177 s after (the transistor run 1,176 s wall and 1,077 s of cpu from the start, the block runs and the self-test 451 s beside it, at f1b940a). ngspice counted 107,326 Newton iterations in the whole transistor run before and 73,419 after, 32 % less, as the 96 of 304 symbols left out.

   The deck without the untrimmed block's code sources is the same circuit as before up to 83 ns, and the two runs at ff still differ by up to 0.6 mV in the far-end eyes, 0.45 mV in the common mode, 0.001 in RLM and 0.8 mV in the die ground's ripple (22.6 and 23.4 mV against 24 mV), because the matrix and the time steps differ. That is the noise that the figures were judged against.

Logic
-----

Gearbox outside the check
   The first checker took its reference from the rail bytes as launched, so a gearbox that sent two slots in exchanged order still locked and passed, because the reference carried the same error. The reference is now taken from the PRBS13 generator's words and mapped to symbols inside the checker, and the planted gearbox fault makes the lock time out at phase 2.

Lost word clocks in the level loop
   Each flip search was started by a registered pulse one cycle after the previous one ended, which cost one word clock per flip and made the level step 76,960 word clocks long instead of 76,800. The next flip now starts on the edge at which the last one ends, and the loop's done is taken from the last flip directly, so the RTL counts 76,800.

Flips and eyes of an earlier self-test
   The level loop cleared its flip registers only at reset, and the scan its eye registers only when the scan started, so a self-test that stopped before those steps read back the results of the one before. Both are now cleared when a self-test starts, and the case ``results_cleared_at_new_start`` checks it.

Level-table cases after the longer settles
   The four level-table cases that run outside the bench still expected a 3-cycle decision latency and the word counts from before the 192-word threshold settle, so all four failed. They now take both from the package and the loop twin.

Scan with a very short dwell
   With a dwell of one word clock a code sees only four decisions, and codes well outside an eye came out clean when none of the four fell on the level that would disagree. Cases that shorten the scan use a dwell of 16 word clocks (64 decisions a code).

PRBS13 under Icarus
   The generator's 32-bit unrolling written as a loop over a bit vector ran at about 4,000 cycles a second in Icarus. Continuous assignments with tap masks computed at elaboration, and a packed history in the checker, brought the whole logic to about 16,000 cycles a second under cocotb.

Flip search sums on the critical path
   Two 10-bit sums and a compare lay between the symbol registers and the trial bit, and failed setup at the slow corner by 0.52 ns after routing. One signed running sum now keeps twice the ones less the decisions, and the keep decision compares the sum so far against each possible vote, so the adder is not on that path.

Scan limit and range flag
   The scan's limit went through two chained 24-bit adders (-0.32 ns) and now loads through registers. The range flag was formed through the trial-code multiplexer (-0.02 ns) and now comes from the stored codes, with the trims registered.

Register bus budget
   With 1.6 ns of input delay on the bus, the address decode and the read multiplexer missed by up to 0.43 ns. The budget is now 1.0 ns, which assumes that the bus master's registers sit beside the block.

Rails' hold at the fast corner
   The launch register and the port buffer put the rails about 0.1 ns earlier than the 0.2 ns minimum that the serializer bench covers. The flow's combined repair fixed none of them, and a repair of hold alone stopped part way (-0.074 ns, then -0.014 ns). Two ``sg13g2_dlygate4sd1_1`` gates are now inserted on each rail after the clock tree. One gate left -0.02 ns, and one ``sg13g2_dlygate4sd3_1`` left 0.04 ns of setup. With two gates the rails' hold is 0.06 ns at the fast corner and their setup 0.16 ns at the slow corner. In a standalone OpenROAD session ``insert_buffer`` crashed with signal 11 unless ``-buffer_name`` was given.

Model
-----

Error-rate estimate on the eye's closing edge
   The estimate took the phase of the largest eye without noise and folded the 5 ps of jitter in through the waveform's slope at that one point, which lies 25 to 37 ps before the eye's closing edge, so the jitter that reaches the edge was not counted, and doubling the jitter term passed every test. The jitter is now integrated over the interpolated waveform at each phase, and the estimate is quoted at the bathtub's best phase. At the old phase it reads -7.8, -11.6 and -6.1 (tt, ss, ff) against the -20.8, -46.9 and -15.0 once printed. Cutting the jitter off at 10 sigma made the best phase look better than it is (-115 at 275 ps at tt), because the jitter never reached the edge, so the range widens until the jitter beyond it could add under 0.1 % of the estimate.

Next step inside the window
   The first step responses were cut to the next step's boundary. The next edge starts some 50 ps ahead of its 50 % point, so the last samples held part of it and the model saw a 10 % post-cursor ten UI late, which closed its far-end eye to 4 mV against 120 mV on the transistors. Each step is now cut one UI before the next one.

One step shape for every level
   With one step response for each segment, measured with the other segment still, the model's pad eye at the sampling instant was 118 mV where the transistor lane gives 157 mV. The monitor samples about 140 ps before the UI centre, on the last part of the edge, and there the driver settles faster into an inner level than into an outer one, and faster when both segments switch together. The step run now measures each segment alone and both together into an outer and into an inner level, and the model picks the step by the symbol's target level.

Step ends that do not agree
   The step before each measured one is still settling, so the six steps end up to 7 % apart. Taken as they are, the differences add up over the transitions of a long pattern, and the far-end level spread grew to +-70 mV. The model brings every step to the mean end value after its first UI.

Position delays
   The four inputs of the 4:1 mux do not reach the pad at the same time: input 2 is about 10 ps later than the others. A step measured only at input 2 looked 15 ps late. The step run now takes each position's delay from symmetric transitions at all eight positions, and each step is cut at its own position's delay.

Trim codes by operating point
   An operating point for each of the 256 trim settings took 0.6 s each, most of it in gmin stepping from scratch. A DC sweep of one code voltage, turned into the five trim bits by behavioural sources in the bench, starts each point from the last and takes 34 s for all of them.

Threshold DAC sweep
   Some codes of the DAC sweep start from a point where a string node floats, and the gmin stepping that follows prints singular-matrix warnings, which the shared runner takes as a failure. A 1 Tohm shunt on every node (``rshunt``) removes them and moves no code by more than 0.02 mV.

Offset trim inside one transient
   With the offset trim code changed in the middle of a transient, the decisions of the next ramp did not follow it for tens of ns, most likely while the trim's small bias currents settled. Each code now has its own transient from its own operating point, in one ngspice run. This note was written on the StrongARM, whose integrating nodes were not reset, so that near the threshold its decisions alternated; the threshold is taken midway between the first 1 and the last 0 of a rising ramp. The double-tail comparator that replaced it resets dn and dp to ground each cycle, and the offset run keeps the same midpoint rule.

Operating point with the double-tail sampler
   With the double-tail sampler in the lane, the operating point of the model's step run failed in source stepping and then in the transient operating point (time step too small at a pad ESD diode), at tt, also with the sampler left out and with the earlier driver. A 1 Gohm shunt on every node (``rshunt``) lets gmin stepping find it; it draws under 1 nA from any node. The lane bench has no such shunt, so it is likely to meet the same failure.

Offset trim at the cold slow crossing
   The offset ramps first ran 14 mV either side of the threshold expected from 2.2 mV a code, and at the ss_cold crossing (ss, 1.14 V, -40 C) the ramps at trim codes -16 and 16 saw no flip. The ramps now run from zero to 12 mV past the expected threshold. They measure -2.5, -0.7 and 3.1 mV at codes -16, 0 and 16 there, against -38, -0.8 and 38 mV at ss and 105 C, so the sampler's offset trim is nearly without effect at that crossing. The runs hold the double-tail comparator, whose trim sinks current from the first stage's integrating nodes dn and dp. Why the sinks move the threshold so little at that crossing was not analysed.

Supply and decoupling
---------------------

Package resonance
   A decap sized only for each rail's largest current pulse (150 pF in all) rings with the 1 nH loop of rail and ground through the package at a Q near 16. Played into a linear deck of the package and the decap, the currents of a lane probe at tt gave 35 to 46 mV on the rails (an estimate, not a bench). Each rail now pairs its capacitor with an equal one behind an rsil resistor of about sqrt(L/C) of the rail's total, which damps that resonance.

Long-channel gate capacitors do not damp
   The kit's PSP model is quasi-static, so a MOS capacitor's channel resistance does not appear in a transient, and gate lengths of 2 to 12 um made no difference to the ringing. The damping is a drawn rsil resistor (7 ohm a square plus 0.9 ohm of heads at 10 um width).

Die ground at ff
   With 100 pF fast and 100 pF damped on vdd_ser, die ground moved 24.3 mV peak to peak at ff against the 24 mV row (lane bench at 257935a, extracted). Its bounce lies between 200 and 310 MHz, the common mode of the 0.6 nH ground path against the whole decap, near clk312, so more capacitance moves the resonance toward the clock and returns little (13.0 to 12.7 mV at tt). 150 pF and 150 pF on vdd_ser bring ff to 22.7 mV. A larger damped share is the lever if more margin is wanted.

Gate-oxide stress on the decoupling
   The decap cells tie about 38,000 um^2 of thin-oxide NMOS gate straight to the rails, with die ground on the channel. At ff the rails sit at 1.26 V, and the lane's largest ripple there is 17.5 mV peak to peak, on vdd_ser against die ground (release run at 7e76446, extracted), so in operation a gate sees at most about 1.28 V even with the whole ripple counted above the rail. The thin-oxide NMOS is specified for VGS up to 1.65 V at 125 C (SG13G2 Process Specification, section 2.1), which leaves 0.37 V. Power-up is the harder case, because the package inductance and the decap ring when the board's supply rises fast. A scratch deck of each decap cell alone behind 0.5 nH and 0.1 ohm in the rail and in ground, at ff and -40 C with no load current (ngspice, not kept), peaked at 1.27 V (vdd_ser, 100 ns ramp to 1.26 V), 1.32 V (vdd_ser, 10 ns), 1.47 V (3 ns) and 1.83 V (1 ns, every other rail 1.38 to 1.69 V). The board's supplies must therefore rise in 10 ns or longer, which any regulator does, and the README states it. ESD on a supply pin reaches the gates directly. That is left to the chip's supply clamp, which is not part of this IP and was not simulated.

Operating point on a near-ideal package
   With 1e-4 ohm and 1e-15 H in each rail the lane's operating point stopped with a time step too small after gmin and source stepping. 0.1 ohm with 0.5 nH, or with 1 pH, converges.

Driver layout
-------------

The driver is drawn by ``layout/driver.py`` (``make gds``) from the kit's PCells, and checked by ``signoff run signoff/driver.toml``. The failures below were met while drawing it, each seen in that run's DRC or LVS.

Two layout builds side by side
   In the release run at 7e76446 the fault ``lsb_source_fingers`` failed to build, with no catch: the kit's cell library writes its preprocessed via-stack module to one fixed file in the temp folder while it loads and deletes it afterwards, and the two faults that rebuild the driver ran ``make gds`` at the same time, so one build deleted the other's file. ``layout/driver.py`` now gives the library a temp folder of its own. Two builds side by side then both finish, and the GDS differs from before only in its time stamps.

Finger width rounded by the script
   The lsb source rows came out with 10.115 um fingers, and the gate bar left a 5 nm notch above every finger (Gat.b, 85 places). The script wrote the total width with four significant digits (425 um for 425.04), and the PCell divided that by 42. Widths are now written to 0.1 nm, and the script stops if a PCell draws another finger width than asked.

Contact off the gate at l = 0.13 um
   A gate contact 0.16 um wide sat on a 0.13 um finger end, partly off the poly (Cnt.g), and a one-finger trim switch lost its gate (LVS: tl0 lacked a gate). The poly bar over the finger ends now reaches 0.15 um past the outer contacts' centres.

Gate stub via half covered
   The Metal2 stub from each source row's gate bar to the gate bus started at the Via1's centre (M2.c1, 22 places). It now starts 0.15 um beyond it.

vcm shorted to txn
   The vcm line ran in Metal2 through the via stack that joins the back-termination's outer head to the txn bus (LVS: txn also had a MIM top plate and the cmfb's sense gate). vcm now leaves the centre in Metal4, above the stack's top metal.

Latch-up tie distance
   With well and substrate ties only at the array sides, the centre of the source rows and switches lay up to 28 um from a tie (LU.a 12 places, LU.b 2). The pmos rows now have a well tie between every two rows, the switch rows one above and below, and the nmos array substrate ties before rows 0, 4, 9 and 14 and after the last, placed symmetrically about the array's centre.

Tie contacts crossing
   Where the horizontal ties met the side tie columns, their contacts overlapped into contact bars (CntB.a, CntB.b2, Cnt.b). The horizontal ties' contacts now stop 0.4 um short of the columns.

Resistor heads too close
   The two 77 um divider resistors, stacked end to end, left 0.14 um between their heads' poly (Gat.b), and then 0.28 um between their implant and EXTBlock (pSD.b, EXTB.b). The upper one now starts 1 um above the lower one's head.

A lane of fingers
   Magic writes one transistor a finger: the drawn driver comes out as 1,552 transistors where the schematic has 49 instances, and the lane holds about 500 transistors besides. Simulated as extracted, the driver would have multiplied the lane's cost. ``layout/merge_fingers.py`` joins fingers with the same model, length, finger width, gate, bulk and source/drain nets into one instance with their widths and junctions summed, and keeps every extracted capacitor; it gives 43 transistors. ``signoff/*.toml`` name that file as the driver's ``extracted`` netlist, which signoff requires to match the schematic and to hold at least half of Magic's capacitance.

RLM after trim at ff on the extracted driver
   The first lane on the extracted driver (make lane at each corner, driver extracted, other blocks schematic, trims from the RTL on the model) met every row at tt and ss (far-end eye 104.9 mV at ss) but read RLM 0.949 at the pad and 0.944 at the far end after trim at ff (trims 20/26), and 0.981 and 0.973 at code 16, against 0.966 and 0.996 at the pad on the schematic (CI run of b17695c). The driver bench at ff gave the cause: the outer levels reach 0.985 of their dc value at symbol centre on the extracted driver against 0.970 on the schematic, while the inner ones stay at 0.975, so the lsb unit's 3 % excess over an msb unit, set for slower outer levels (LSB weight and trim centre), now left the inner levels 1.4 to 2 % short at all three corners at code 16 (for example 309.0 and 101.1 mV at ff). Three variants were run at ff, each a lane bench in a scratch copy (not kept):

   - the four neutralising capacitors enlarged by the wiring that the extraction adds between each gate and its own segment's drains (49, 25, 35 and 18 fF): RLM 0.944 and 0.938 after trim, trims 20/26;
   - those capacitors and the lsb unit 1.5 % smaller: 0.963 and 0.956, trims 21/27;
   - the lsb unit 1.5 % smaller alone: 0.968 and 0.962, trims 21/27, and 0.999 at code 16.

   The last was kept: the lsb unit is now 1.5 % over an msb unit (pmos rows of 42 x 9.97 um, nmos rows of 45 x 1.97 um), and the neutralising capacitors keep their schematic sizes.

Operating point at the pads on the extracted driver
   With the lsb unit resized, the lane at tt stopped at its operating point ("timestep too small", trouble at the pad's esd diode), with the same codes (15/15) that had run before; in the clean-clone CI run of 26ecdee the model bench's block runs under the lsb_source_fingers fault stopped the same way, so the fault counted as not caught. Scratch copies of the deck (not kept) failed with more dc iterations and with a larger gmin, and passed with the pads given a starting guess. The lane deck and the model's lane-like block run now set ``.nodeset v(txp)={vdd/2} v(txn)={vdd/2}``; the solution is the same, and the clean-clone run of 85f6d0b reproduced the lane's figures of 26ecdee at every corner.

Driver bench
------------

Time step and breakpoints
   The driver bench runs two transients of 35.5 ns at each corner and mismatch sample, with a 10 ps print step and a 20 ps largest step. The pattern enters the pre-drivers through PWL sources with 50 ps edges, which give ngspice 108 distinct breakpoints (two at each of the 54 symbol boundaries where a segment changes). ngspice's statistics on the nominal ff deck of the CI run at 05ec70c (extracted driver, transient alone, run by hand) show what sets the step count. Of its 2,585 accepted steps (228 rejected, 8,771 Newton iterations), 658 sit at the 20 ps cap and cover 13.2 of the 35.5 ns, 1,409 lie between 10 and 20 ps and 517 below 10 ps, where truncation error limits them. Without the breakpoints the same deck took 2,274 steps and 7,877 iterations, and with a 40 ps cap 2,366 steps (131 at the cap) and 8,412 iterations. Neither the cap nor the breakpoints dominate. The two transients take about 60 % of the bench's CPU, and the dc table most of the rest.

   Two cuts were run at ff over all 17 runs (nominal and 16 mismatch samples, ``signoff sim signoff/nelquo.toml driver --corner ff``, extracted driver) and compared with the CI run at 05ec70c. The 40 ps cap ran at 9c6126c. The run without breakpoints, at 250ec58, drives each leg from a behavioural pwl of a node that ramps at 1 V/ns in the transient and is zero in the dc sweep. A first version at c00ad26 read ``time`` directly and failed in all 17 runs, because in a dc sweep ``time`` takes the swept value and a behavioural pwl carries its last slope on past its last point. The tolerances were 0.002 for each RLM figure, equal trim codes (or one apart with the sent levels within 1 mV), 0.25 mV for the levels, the common mode and the table error, and 2 ps for the pad and far-end symbol centres of the trimmed transient. The bench prints no edge, so the centres were found from its waveform files with the bench's own functions. Worst is the largest change over the 17 runs, typical its median.

   .. list-table::
      :header-rows: 1

      * - figure
        - 40 ps cap, worst / typical
        - out of 17
        - no breakpoints, worst / typical
        - out of 17
      * - rlm_trimmed
        - 0.0189 / 0.0014
        - 4
        - 0.0217 / 0.0008
        - 2
      * - rlm_untrimmed
        - 0.0030 / 0.0018
        - 5
        - 0.0016 / 0.0007
        - 0
      * - rlm_trimmed_table
        - 0.0187 / 0.0017
        - 4
        - 0.0224 / 0.0007
        - 1
      * - rlm_instant_trimmed
        - 0.0132 / 0.0018
        - 7
        - 0.0209 / 0.0010
        - 1
      * - rlm_instant_untrimmed
        - 0.0038 / 0.0010
        - 4
        - 0.0028 / 0.0005
        - 1
      * - rlm_far_trimmed
        - 0.0156 / 0.0042
        - 12
        - 0.0149 / 0.0042
        - 11
      * - rlm_far_untrimmed
        - 0.0090 / 0.0042
        - 13
        - 0.0106 / 0.0040
        - 13
      * - rlm_dc_untrimmed, rlm_dc_trimmed
        - 0 / 0, 0.0136 / 0
        - 1
        - 0 / 0, 0.0206 / 0
        - 1
      * - trim codes
        - 3 codes / 0
        - 1
        - 3 codes / 0
        - 1
      * - sent levels (mV)
        - 3.04 / 0.22
        - 7
        - 3.11 / 0.15
        - 5
      * - dc levels (mV)
        - 0 / 0
        - 0
        - 0 / 0
        - 0
      * - common mode (mV)
        - 0.45 / 0.11
        - 2
        - 0.07 / 0.03
        - 0
      * - table error (mV)
        - 0.024 / 0
        - 0
        - 0.025 / 0
        - 0
      * - pad centre (ps)
        - 0.25 / 0.11
        - 0
        - 1.05 / 0.61
        - 0
      * - far-end centre (ps)
        - 0.40 / 0.27
        - 0
        - 1.55 / 1.15
        - 0
      * - runs with any figure out
        - 16
        -
        - 17
        -

   Both cuts missed, mostly through the far-end RLM, and neither was kept. The bench is back at 05ec70c's deck, and tt and ss were not run. The CI run's ngspice CPU at ff (688 s) came from a machine loaded with the whole CI, so it does not compare with the cuts' runs (485 and 459 s). Run by hand in pairs on the same machine at the same time (two pairs each), the table deck took 14.5 s with the 40 ps cap against 16.1 s for 05ec70c's deck beside it, and 15.0 s without breakpoints against 15.3 s, so either cut would have saved at most about a tenth of the bench's CPU.

   The far-end figures themselves depend on the time step. With largest steps of 5, 10, 20 and 40 ps, the untrimmed transient of the nominal ff deck (run by hand) put the far-end symbol centre at 1,978.4, 1,984.2, 1,990.0 and 1,990.2 ps and gave a far-end RLM of 0.992, 0.994, 0.991 and 0.983, while the pad levels stayed within 0.25 mV and the pad centre within 1.5 ps from 5 to 20 ps. The channel's L-C ladder is under-resolved at 20 ps, so the far-end figures of the driver bench carry a few mV of numerical error. The 40 ps cap also moved the level loop's lsb trim of sample 14 at ff from 10 to 7, and the run without breakpoints that of sample 13, which raised rlm_trimmed from 0.969 to 0.988 and from 0.965 to 0.987. Those two samples lie on a decision edge of the loop, so the worst rlm_trimmed at ff moves by 0.02 with the numerical noise of the transient.

Monitor timing bench time
-------------------------

The timing bench (``benches/sampler_timing.py``) ran nine times in a CI run. The rows monitor_slack, monitor_gap, monitor_decisions and monitor_history asked for -40 and 105 C at every corner, while the latency and threshold rows ran at the corners' own temperatures, so ss at 105 C and ff at -40 C were simulated twice with the same deck and gave the same figures (CI run at 05ec70c). Each of those four rows now runs at the corners' own temperatures, and a ``_cold`` row at -40 C over tt and ss and a ``_hot`` row at 105 C over tt and ff judge the ends where a corner does not sit. Every point at which a row was judged before is still judged, tt at 25 C is judged in addition, and the bench runs seven times. Note that ``signoff sim --corner`` replaces each row's corners, so it runs three points at every corner named; without ``--corner`` it runs the seven.

The pad pattern stepped at every sampling window, also where the value stayed the same, and every PWL point is a breakpoint. The points inside flat stretches of the pad and control waveforms are now left out, which gives the same waveforms with 61 pad points instead of 123 and 5 instead of 9 on mp1. That saved 1.7 % of the time points. No printed figure moved by more than 2 ps (a slack and gap of ff above 1,000 ps, printed to four digits), and decisions, latencies, thresholds and powers were unchanged.

In the main run 62 % of the time steps sat at the 20 ps step cap. A 40 ps cap took 26 % of the time points and 16 % of the CPU away at tt, with the same decisions, latencies and thresholds, but moved the stage slacks by up to 11.3 ps, the gaps by up to 7.1 ps and the sampling delay by up to 5.2 ps (tt at 105 C; ``signoff sim`` at bd09061 against cace199, schematic, tt, -40 and 105 C only). That is more than the 2 ps that a cap change must stay within, so the cap stays at 20 ps.

The table compares the CI run at 05ec70c (before) with ``signoff sim signoff/nelquo.toml sampler_timing -j 2`` at cace199 (after), both on the schematic of clkbuf, sampler, thr_dac and pad_esd. Each cell gives before / after; a move is the largest change of any stage's slack or gap.

.. list-table::
   :header-rows: 1

   * - Point
     - slack_min_ps
     - gap_min_ps
     - Largest move (ps)
     - Wrong decisions, history
     - Latencies
     - threshold_mv
     - Time points
     - CPU (s)
   * - tt, 25 C
     - 418.3 / 418.5
     - 583.2 / 583.2
     - 1.0
     - 0, 0 / 0, 0
     - 4444 / 4444
     - -0.0625 / -0.0625
     - 9,037 / 8,881
     - 282 / 238
   * - tt, -40 C
     - 426.4 / 426.6
     - 580.4 / 580.4
     - 1.5
     - 0, 0 / 0, 0
     - 4444 / 4444
     - 0.0625 / 0.0625
     - 9,035 / 8,879
     - 315 / 235
   * - tt, 105 C
     - 411.6 / 411.6
     - 580.5 / 580.5
     - 1.0
     - 0, 0 / 0, 0
     - 4444 / 4444
     - -0.3125 / -0.3125
     - 9,032 / 8,876
     - 306 / 236
   * - ss, 105 C
     - 268.2 / 268.4
     - 493.8 / 494.1
     - 0.3
     - 0, 0 / 0, 0
     - 4444 / 4444
     - -0.0622 / -0.0622
     - 9,035 / 8,879
     - 280 and 297 / 234
   * - ss, -40 C
     - 281.6 / 282.5
     - 503.2 / 504.1
     - 0.9
     - 0, 0 / 0, 0
     - 4444 / 4444
     - 0.0426 / 0.0426
     - 9,038 / 8,882
     - 321 / 244
   * - ff, -40 C
     - 413.6 / 413.6
     - 476.9 / 476.9
     - 2.0
     - 0, 0 / 0, 0
     - 4444 / 4444
     - 0.1875 / 0.1875
     - 9,937 / 9,738
     - 322 and 319 / 266
   * - ff, 105 C
     - 447.5 / 447.5
     - 513.9 / 513.9
     - 1.2
     - 0, 0 / 0, 0
     - 4444 / 4444
     - -1.313 / -1.313
     - 9,139 / 8,980
     - 285 / 233
   * - Total
     -
     -
     -
     -
     -
     -
     - 83,225 / 63,115
     - 2,727 / 1,686

The CI run shared the machine with the whole CI load, so the CPU of one point fell by about 20 % while its time points fell by 1.7 %, and the same deck at ss took 253 and 234 s in two runs at cace199. The lasting saving is the two runs left out (616 s of the 2,727 s before); the rest of the difference in CPU comes from the load.

Offset bench calibration
------------------------

The calibration tap before the trim search
   In calibration the comparator's gates sit on padcm, the tap of xrcmp and xrcmn between the pads, and the comparator's kick holds it about 33 mV under the pads. Scratch decks made by the offset bench with a wait of 300 samples after cal_en rises (``benches/sampler.py`` of b44bc6d with other waits and holds, ss, schematic, not kept) read padcm at every sampling edge with ph0 running. At ss without mismatch it dips to 505.2 mV 7.8 ns after the switch, while calb turns the calibration switches on, and then rises to 516.46 mV with about 4 ns. It comes within 1 mV of that value 19.0 ns after the switch, within 0.5 mV after 20.6 ns and within 0.25 mV after 23.8 ns. Sample 1 gave 19.0, 20.6 and 22.2 ns (516.84 mV), and ff without mismatch 12.2 and 13.8 ns. The bench decided 12.6 ns after the switch, so its trim search ran while padcm rose by several mV.

   The trim search now waits 16 samples, so its first decision follows 25.4 ns after the switch, 1.23 times the 0.5 mV settle. The bench reads padcm at the sampling edges and fails when it moves more than 1 mV over the four edges that end with the trim search's first decision (``padcm_drift_mv``), which the wait of 8 samples fails (6.9 mV at ss without mismatch and 7.2 mV in sample 1, 2.1 and 1.95 mV with 12 samples, 0.30 and 0.32 mV with 16). With the code held at 0 over the span of the search, padcm would move 4.4 mV after a wait of 8 samples and 0.13 mV after 16. The move from the search's first decision to its last is printed as ``padcm_move_mv`` and not judged, because padcm follows the trim code. With padcm settled (ff, no mismatch, 300 samples of wait, each code held 4 samples) it stood 0.75 mV higher at code 16 than at code 0 and about 0.6 mV lower at the first edge after each change, so it moved by 1.45 mV over the search.

The trim mirror after a code change
   The trim DAC's outputs are the mirror diodes gp and gn, and their units share the gate trimp of one 1 uA diode. A code change switches units on or off, and the charge that their switches and gates move on trimp sets every unit's current off by a few percent, which trimp's diode restores with a time constant of about 65 ns at ss. A scratch deck with each trim code held 45 samples (ss, schematic, not kept) gave these gate voltages at the sampling edges after the first step, which the bench makes 0.84 ns before the next edge:

   ============================  ==========  ==========  ==========  ===========  ========
   case                          before      edge 1      edge 2      settled      tail
   ============================  ==========  ==========  ==========  ===========  ========
   sample 1, 0 to -16, gn        294.9 mV    485.3 mV    475.7 mV    459.1 mV     66 ns
   sample 1, 0 to -16, gp        295.0 mV    341.7 mV    307.0 mV    295.3 mV     68 ns
   no mismatch, 0 to 16, gp      303.2 mV    499.5 mV    484.5 mV    469.6 mV     64 ns
   no mismatch, 0 to 16, gn      303.2 mV    345.5 mV    313.8 mV    303.5 mV     65 ns
   ============================  ==========  ==========  ==========  ===========  ========

   The settled values and time constants are fits of the edges from the eighth to the forty-fourth after the step (2 to 3 uV rms). A code moves the active gate by about 8 mV near code 16 and by about 17 mV near code 0, so at the second edge the active side carries about 2 codes and the other side about 0.6 code too many, about 1.4 codes or 3 mV at the input, against well under 0.25 mV asked. The mirror therefore settles neither before the next decision nor before the one after it, and coming within 0.05 code would take about 135 samples a code. Holding each code two samples and deciding on the second (b44bc6d) removed the fast part of the step (gp's 35 mV at the first edge of sample 1) but not the tail, and cost six samples a run, so the bench holds each code one sample, as before. The search therefore decides on a trim mirror that has not settled, which stands in ``signoff/pending`` (sampler_trim_settle). The logic holds each code 16 words (102 ns) before it counts decisions over 819 ns, so the tail has fallen to about a fifth as its count starts (an estimate from the fitted time constant, not simulated). Units that keep their current when switched off, steered to a dump node rather than cut, would leave trimp's charge unchanged.

   Over the offset row's 16 mismatch samples at each corner with each code held two samples (``signoff sim signoff/nelquo.toml sampler --corner X -j 3`` at b44bc6d, schematic, against the CI run of 05ec70c) the worst residual stayed 4.5 mV and every untrimmed offset kept its value. Each trim code that moved grew by one in magnitude, which fits a trim that is stronger one sample after a change than at the second:

   ======  ================  =================  =====================================  ==================  ==================  ============
   corner  residual worst    untrimmed worst    trim codes moved                       padcm_drift worst   padcm_move          ngspice cpu
   ======  ================  =================  =====================================  ==================  ==================  ============
   tt      4.5 mV (4.5)      18 mV (18)         5 of 16 (2, 3, 10, 12, 15)             0.16 mV             0.71 to 1.06 mV     1,544 s (1,433)
   ss      4.5 mV (4.5)      14 mV (14)         6 of 16 (1, 2, 4, 5, 6, 8)             0.39 mV             1.07 to 1.23 mV     1,539 s (1,319)
   ff      4.5 mV (4.5)      22 mV (22)         2 of 16 (2, 12)                        0.43 mV             0.72 to 1.81 mV     1,747 s (1,303)
   ======  ================  =================  =====================================  ==================  ==================  ============

   The figures in parentheses are those of the CI run. Each run now simulates 76 ns instead of 55 ns. The CI run's cpu comes from a machine loaded by the whole CI run and these from one shared with other work, so they compare only roughly.

Offset bench time step
   Three quarters of the offset bench's time steps sit at the 20 ps largest step (77 % in sample 1 at ss, b44bc6d). The bench of b44bc6d ran its 16 mismatch samples at tt, ss and ff again with a largest step of 40 ps (fbec23d, schematic, on the same machine as the runs above and directly after them). The cut was to be kept only if every sample kept its trim code (or moved it by one with its residual within 1 mV), its thresholds within 0.25 mV and its settle times within 0.2 ns, and it did not:

   ======  =====================  ===================================================  ===========================
   corner  samples that differ    largest change                                       ngspice cpu, 20 and 40 ps
   ======  =====================  ===================================================  ===========================
   tt      4 of 16                untrimmed offset 14 to 18 and 18 to 22 mV             1,544 and 1,200 s
   ss      7 of 16                untrimmed offset -6 to -2 mV, code -5 to -4 with     1,539 and 960 s
                                  the residual from 1.5 to 3.5 mV
   ff      9 of 16                untrimmed offset -18 to -14 and 2 to -2 mV,           1,747 and 1,235 s
                                  residual 0.5 to -1.5 mV
   ======  =====================  ===================================================  ===========================

   The settle times moved by no more than 0.01 ns, but the searches' decisions near their thresholds did, as with the 1 ns steps in the waits before (offset bench with the clock held in its waits). The bench keeps the 20 ps step (b627c70). A larger step in the waits alone was not tried.

DAC step bench run time
-----------------------

Cost and the cuts kept
   The ``dac_step`` bench took 3,023 CPU s of ngspice over its six points in the CI run of 05ec70c (schematic), about half of it in six threshold searches of 28 ns, clocked throughout at a 20 ps step, and the rest in the far and scan step runs. Each cut was held to the figures of that run: equal decisions, settle times within 0.2 ns, thresholds and pad placements within 0.25 mV. Two cuts were kept. The ph0 bursts of the step runs carry a pitch point every 400 ps instead of every 100 ps, because every point is a breakpoint after which ngspice cuts its step to a tenth. The four far-code searches with the pads at vdd/2 start from 8 mV steps instead of 32 mV, which end on the same 0.25 mV grid and take two decisions fewer. The search at code 112 with the pads 20 mV low still starts from 32 mV, because its flip lies 31 to 44 mV beyond the DAC. With both cuts (``signoff sim`` at 47ef0e0, schematic) the six points took 2,402 CPU s, 79 % of before, on the same machine, and every figure stayed within those tolerances:

   ==========================  ===============  ==============  ===============  ===================  ===============  ===============
   figure                      tt -40 C         tt 105 C        ss -40 C         ss 105 C             ff -40 C         ff 105 C
   ==========================  ===============  ==============  ===============  ===================  ===============  ===============
   flip_from_dac_mv_112        -38.75           -33.25          -40.25           -36.75               -35.25           -30.75
   threshold_mv_64             -0.25            -0.25           0.25             -0.2315 / -0.2468    -0.25            -0.25
   far_threshold_error_mv_16   0.5              0.5             0.5              0.9815 / 0.9968      0.5              0.5
   far_threshold_error_mv_48   0.5              0.5             0.5              0.4815 / 0.4968      0.5              0.5
   far_threshold_error_mv_80   0                0               -0.9999 / -1     -0.0185 / -0.003216  0                0
   far_threshold_error_mv_112  0                0               -1               -0.5185 / -0.5032    0                0
   far_threshold_error_mv      0.5              0.5             -1               0.9815 / 0.9968      0.5              0.5
   far_up_settle_ns            548.3            562.9           653.9            671.6                452.1            463.8
   far_up_decision_errors      0                0               0                0                    0                0
   far_up_pad_from_flip_mv     -6.37 / -6.387   -6.425 / -6.42  -6.048 / -6.037  -6.076 / -6.064      -6.723 / -6.826  -6.821 / -6.914
   far_down_settle_ns          547.9            562.5           653.5            671.2                451.6            463.6
   far_down_decision_errors    0                0               0                0                    0                0
   far_down_pad_from_flip_mv   6.366 / 6.397    6.424 / 6.419   6.042 / 6.008    6.073 / 6.063        6.722 / 6.804    6.878 / 6.919
   far_window_ns               1229             1229            1229             1229                 1229             1229
   scan_up_settle_ns           118.7            129             113.7            125.3                109.2            142.9
   scan_up_decision_errors     0                0               0                0                    0                0
   scan_up_pad_from_flip_mv    -6.247 / -6.246  -6.245          -5.935 / -5.936  -5.934               -6.558 / -6.549  -6.549 / -6.545
   scan_down_settle_ns         170.4            180.8           175.3            190.8                154.3            175.2
   scan_window_ns              307.2            307.2           307.2            307.2                307.2            307.2
   settle_margin_ns            680.5            665.9           574.9            557.2                776.7            765
   scan_settle_margin_ns       136.8            126.4           131.9            116.4                152.9            132
   decision_errors             0                0               0                0                    0                0
   cpu_s                       535 / 419        507 / 393       500 / 387        467 / 379            528 / 444        486 / 380
   ==========================  ===============  ==============  ===============  ===================  ===============  ===============

   A cell with two values gives before / after. The largest change is 0.10 mV in the far moves' pad placement at ff and -40 C.

Cuts not kept
   A search pre-roll of 2 periods instead of 8 moved the flips at ss and -40 C: flip_from_dac_mv_112 read -41.25 mV against -40.25, and far_threshold_error_mv_16 1.5 mV against 0.5 (1.0 with the 20 ps step kept). A 40 ps step in the searches with the 8-period pre-roll read -40.75 mV at code 112 against -40.25, and -1.25 against -0.75 mV for the search at code 112 with the pads at vdd/2 (scratch runs of the bench's search deck at ss and -40 C, schematic, not kept). Both miss the 0.25 mV tolerance, so the searches keep their 8 periods and the 20 ps step.

The searches start before the DAC has settled
   The pre-roll cut failed because the searches do not start from rest. When the sampler's clock starts, its kickback lifts the common mode of refp and refn, averaged over a sampling period, by 3.6 mV within two periods, and the string pulls it back with a time constant of 122 ns, while the differential stays within 0.26 mV of the DC value. The flip at the far codes moves by about 2 mV for each mV of that common mode, so the far-code thresholds follow the length of the pre-roll. At ss and -40 C with the pads at vdd/2, the flip at code 112 lay -0.75 mV from the DAC after 8 periods (as in the bench), +0.75 mV after 32 and +2.25 mV after 64, with the common mode still 1.6 mV high, and code 16 mirrored it, while code 64 stayed at +0.25 mV (scratch runs of the search deck on the schematic of 05ec70c, not kept; a run of 250 periods stopped at 130 ns with a time step too small at the pad supply). Extrapolated to a settled common mode, the far-code error at ss and -40 C would be about +5 mV, outside the 3.125 mV of row dac_far_threshold. That was not run. The bench has no check that the DAC's common mode has settled before the first decision, and a search that starts from rest needs several hundred nanoseconds of clocking or a start that is already at rest, which costs more than the cuts above save.

The far-code error is withheld
   The bench now reads the drift of the DAC's common mode, averaged over a clock period, over the 4 periods before each search's first decision. A far-code flip moves about 2 mV for each mV of that common mode, so a drift above 0.031 mV moves it by a quarter of the 0.25 mV search grid. With ``signoff sim`` at ss (schematic, the bench of 705dbc6) the worst of the four far-code searches with the pads at vdd/2 drifted -0.195 mV at -40 C and -0.208 mV at 105 C, both at code 112, and the searches at code 64 (-0.142 and -0.179 mV) and with the pads 20 mV low (-0.198 and -0.210 mV) drifted as much. At tt the worst far-code drift was -0.292 mV at -40 C and -0.286 mV at 105 C, and at ff -0.424 and -0.405 mV, again at code 112. The bench therefore prints no ``far_threshold_error_mv`` until the far-code searches start from a settled common mode, and every other figure of those runs equals the runs at 47ef0e0 in the table above.

Retiming chain as a block of its own
------------------------------------

The split and its check
   The offset and DAC step benches read only the latch decision and nodes of the front end, yet each holds the whole sampler, whose retiming chain (the first flip-flop and everything after it up to mon_dec0 and mon_dec1, with the phase decode that only the chain uses) has 244 of its 432 MOSFETs. The chain was moved into a block ``sampler_retime`` of its own and the rest became ``sampler_front``, with ``sampler`` holding both on its old ports. Flattened, ``sampler`` held the same devices with the same sizes on the same nets as before, device by device, so the lane and the timing bench would have simulated the same circuit. The offset and DAC step benches then held ``sampler_front`` with the chain's first flip-flop and the local clock inverter on psel as its load, 226 MOSFETs fewer. The cut was to be kept only if every figure of both benches stayed within these tolerances: equal decisions and trim codes (or a code one apart with the residual within 1 mV), edges within 2 ps, thresholds within 0.25 mV and settle times within 0.2 ns.

Result, not kept
   Both benches ran before and after the change on one machine, one directly after the other (``signoff sim signoff/nelquo.toml sampler --corner X -j 4`` at tt, ss and ff, 16 mismatch samples each, and ``signoff sim signoff/nelquo.toml dac_step -j 4`` at its six points, at 6b64cd2 and on 6b64cd2 with the split, schematic). The runs of the front end took about 55 % of the CPU of those of the whole sampler:

   ===================  ===================  ==================
   bench                ngspice cpu before   ngspice cpu after
   ===================  ===================  ==================
   sampler, tt          627 s                340 s
   sampler, ss          593 s                336 s
   sampler, ff          634 s                360 s
   dac_step, 6 points   1,060 s              592 s
   ===================  ===================  ==================

   Decisions moved in the offset bench at tt and ff and in the DAC step bench at ff and -40 C. These figures left their tolerances:

   ===================  =======  ========================  ==========  ==========
   bench                sample   figure                    before      after
   ===================  =======  ========================  ==========  ==========
   sampler, tt          13       residual_signed_mv        -1.5        -0.5
   sampler, tt          15       trim_code                 1           2
   sampler, tt          15       residual_signed_mv        -3.5        -1.5
   sampler, ff          12       trim_code                 -3          -4
   sampler, ff          12       residual_signed_mv        1.5         -0.5
   sampler, ff          13       residual_signed_mv        0.5         -0.5
   dac_step, ff -40 C            far_up_decision_errors    0           1
   dac_step, ff -40 C            flip_from_dac_mv_112      -35.25      -34.75
   ===================  =======  ========================  ==========  ==========

   The untrimmed offsets of all 48 samples and every trim code and residual at ss stayed equal. The DAC step bench's other figures moved by no more than 0.03 mV and its settle times not at all. Read from the waveforms by interpolation between time points up to 20 ps apart, the sampling edges of the offset runs moved by up to 4.8, 8.9 and 2.7 ps at tt, ss and ff, against 2 ps asked. The split is not kept, and both benches still hold the whole sampler.

Cause
   The offset decks of tt samples 13 and 15 were run again with the split ``sampler`` whole in place of the front end alone (the same deck as before, only the probe names moved). They ended on exactly the registers of the runs before the split, so neither the hierarchy nor the order of the mismatch draws moved the decisions, and holding the front end alone did. The front end then keeps every device and net of its own and loses only the load behind cb and ql, but ngspice chooses its time steps from every node in the deck. Which of the two moved the decisions was not separated. As with the 40 ps time step (offset bench time step), the decisions that move are those made close to a search's threshold.
