Lane model
==========

The lane model is a symbol-rate Python model of the transmitter from the rail bytes to the far-end
termination and the monitor's decisions. It stands for the transistors wherever a run is too long for
ngspice: the logic's self-test under cocotb, the threshold scan and the error-rate estimate. Its
parameters come from short ngspice runs of the blocks at the same corner, so it follows the circuits as
they change.

Equations
---------

A symbol is the pair of segment signs (m, l), each +1 or -1, and its level is 2m + l. The pad voltage
is a sum over the symbols of their transitions, each taken through a measured pad step response:

.. code-block:: text

   v_pad(t) = o + A_x m(n) l(n)
            + sum over n of  A_m dm(n) u_m,c(n)(t - nT)  +  A_l dl(n) u_l,c(n)(t - nT)
            + joint terms when dm(n) and dl(n) are both non-zero

Here dm(n) = m(n) - m(n-1), A_m and A_l are the segments' half swings, and c(n) says whether symbol n
is an outer (+-3) or an inner (+-1) level. The driver moves faster into an inner level than into an
outer one, and faster when both segments switch together, so the step response u depends on the
segment (msb, lsb or both) and on the target level. Each u is normalised to the segment's DC step at
the nominal trim code, so the amplitudes A_m, A_l and A_x follow the trim codes through the DC level
table. The far-end voltage is the pad voltage convolved with the channel's impulse response
h = V_far / V_pad, which does not depend on the source impedance.

The sampler decides at the sampling instant t_s (from the pad UI centre) of positions k and k + 4 at
``mon_phase`` k:

.. code-block:: text

   decision = v_pad(t_s) + noise > DAC(n) + offset + trim(ofs_trim)

   DAC(n) = DAC_dc(thr_code(n)) - sum over changes j of  (DAC_dc(c_j) - DAC_dc(c_j-1)) (1 - s(n - n_j))

The threshold DAC settles slowly, so DAC(n) at clk312 cycle n is the present code's DC value less what
each earlier change of ``thr_code`` (from code c_j-1 to c_j at cycle n_j) has still to cover. The step
response s is measured on the DAC with the sampler on its outputs, rising (s_up) for a change upwards and
falling (s_down) for one downwards. In calibration (``cal_en``) the input is zero. The per-cycle model precomputes the taps of every
history column at t_s, so one cycle costs two dot products of about a hundred terms.

Block runs
----------

``model/blocks.py`` runs these decks through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, two
ngspice processes at a time, and writes the parameter file.

.. list-table::
   :header-rows: 1

   * - run
     - deck
     - result
   * - steps
     - ``analog/lane.sp`` with the channel and far end, rails that step one segment or both into an outer
       and an inner level, rising and falling, then every position through -3 to +3 and -1 to +1
     - six pad step responses, the UI grid from the zero crossings of the symmetric transitions,
       each position's delay, the sampling instant (``xl.xsmp.sclk`` falling)
   * - levels
     - driver, bias, pads, channel and far end, DC sweep of each trim code with the other at 16
     - DC levels of the four symbols against each trim code
   * - channel
     - pads, channel and far end, AC from 5 MHz to 60 GHz and one operating point
     - impulse response on the 5 ps grid, 40 ns long, and the DC gain
   * - dac
     - ``thr_dac``, DC sweep of all 128 codes
     - threshold against code
   * - offset
     - sampler with clocks, bias, DAC at code 64 and pads through 25 ohm, one rising ramp for each of
       the offset trim codes -16, 0 and 16
     - threshold at each code, read from the double-tail comparator's latch outputs at the end of each evaluation, midway between the first 1 and the last 0 of the ramp
   * - dac_step
     - ``thr_dac`` with the sampler on its outputs, code 16 to 112 and back
     - the threshold's step response up and down on the clk312 cycle, normalised to each move

Each step is cut at its own position's delay, so the steps stand for the mean position. The level table
of a trim pair is the nominal level plus the change of each trim alone. The latency of each phase is read
from ``LATENCY_PH0`` .. ``LATENCY_PH3`` in ``rtl/nelquo_pkg.sv``; where the file is missing, 3 is taken for
every phase and the parameter file says so.

``make model-params`` runs the block runs at tt, ss and ff through the model bench and writes
``tests/cases/model_{tt,ss,ff}.json``, which are generated files.

Parameter file
--------------

.. list-table::
   :header-rows: 1

   * - key
     - content
   * - ``msb_outer_step_mv``, ``msb_inner_step_mv``, ``lsb_outer_step_mv``, ``lsb_inner_step_mv``,
       ``joint_outer_step_mv``, ``joint_inner_step_mv``
     - pad step responses (mV) for a 0 to 1 control step, on a ``step_dt_ps`` grid from
       ``step_start_ps`` before the UI start; a joint step is signed as the msb
   * - ``ui_ps``, ``step_dt_ps``, ``step_start_ps``
     - grid of the step responses
   * - ``sample_instant_ps``
     - sampling instant from the pad UI centre
   * - ``position_delay_ps``
     - delay of each of the eight positions from their mean
   * - ``trim_nominal``, ``dc_levels_msb_trim_mv``, ``dc_levels_lsb_trim_mv``
     - DC levels of (msb, lsb) = 00, 01, 10, 11 at each code of one trim, the other at the nominal code
   * - ``channel_impulse``, ``channel_dc_gain``
     - V_far / V_pad as an impulse response on the step grid, and its DC value
   * - ``threshold_dac_mv``
     - threshold DAC output (refp - refn) for codes 0 to 127
   * - ``threshold_step_up``, ``threshold_step_down``, ``threshold_step_cycle_ps``
     - the DAC's normalised step responses, one value a clk312 cycle (3,200 ps), 999 cycles
   * - ``offset_trim_codes``, ``offset_trim_threshold_mv``
     - sampler threshold at DAC code 64 for those offset trim codes
   * - ``latency``, ``latency_source``
     - clk312 edges from launch to capture for each ``mon_phase``
   * - ``corner``, ``vdd``, ``kind``, ``generated``, ``block_run_cpu_s``, ``pad_delay_ns``,
       ``dc_common_mode_v``, ``step_end_asymmetry_mv``
     - provenance and checks, not used by the model. ``kind`` is the view of the simulated netlist,
       ``schematic`` or for example ``driver extracted, other blocks schematic``.

Two keys ``msb_step_mv`` and ``lsb_step_mv``, where given, replace the six steps, a joint step then being
their sum or difference. The logic's bench uses them for ideal steps.

Interface
---------

.. list-table::
   :header-rows: 1

   * - call
     - result
   * - ``load_params(path)``
     - checked parameters; a missing or garbled file raises ``ParamsError``
   * - ``LaneModel(params, noise_mv=2.0, seed=1, faults=None)``
     - the model; ``faults`` holds any of ``slot_swap``, ``slot_late``, ``position_stuck``,
       ``mon_dec_stuck``, ``sampler_offset_mv``
   * - ``cycle(rail_msb, rail_lsb, trim_msb, trim_lsb, thr_code, ofs_trim, mon_phase, cal_en)``
     - ``(mon_dec0, mon_dec1)`` for the next rising edge, latency[mon_phase] cycles after launch
   * - ``levels_mv(trim_msb, trim_lsb)``
     - the four levels at the sampling instant, ISI removed
   * - ``threshold_mv(code)``, ``offset_trim_mv(code)``, ``offset_mv``
     - DAC transfer, offset trim transfer from code 0, sampler offset
   * - ``pad_eye(levels, segment)``, ``far_eye(levels, segment)``
     - pad eyes at the sampling instant; far-end eyes at best phase, with the phase; ``periodic=True``
       for the whole PRBS13
   * - ``scan(levels, trim_msb, trim_lsb, ofs_trim, segment)``
     - mismatches at each threshold code under each eye's expectation, and the three openings
   * - ``bathtub(levels, noise_mv, jitter_ps)``
     - phases across one UI in ps from the far-end symbol boundary, and the estimated log10 bit error
       rate at the far end at each
   * - ``error_rate(levels, noise_mv, jitter_ps)``
     - the estimate at the bathtub's best phase, and that phase

As in the logic's scan, a decision is expected high for the upper eye when the symbol is +3, for the
middle eye when it is above -1 and for the lower eye when it is above -3, and a code is clean for an eye
when no decision disagrees. An eye's opening is the span from its first to its last clean code, one code
included, in the DAC's mean step.

Error-rate estimate
-------------------

The estimate is made at the far end on the symbols given, the whole PRBS13 in the model bench. A
receiver sampling at the nominal phase t slices at the midpoints between the level means at t. The
noise (sigma_n) and the jitter (sigma_j) are Gaussian, given as rms, and independent of each other and
from symbol to symbol. The jitter moves the sampling instant to t' = t + tau and leaves the thresholds
where they are, so the noise-only error probability of each symbol is averaged over the jitter on the
waveform interpolated at t':

.. code-block:: text

   p_n(t') = Q((v_n(t') - theta_below) / sigma_n) + Q((theta_above - v_n(t')) / sigma_n)
   P_n(t)  = sum over k of w_k p_n(t + tau_k),   w_k ~ exp(-tau_k^2 / (2 sigma_j^2)),   sum w_k = 1
   BER(t)  = 1 / (2N) sum over n of P_n(t)

A symbol at an end level has a single threshold term, and a Gray-coded symbol error counts as one bit
error. The waveform is interpolated straight between the 5 ps points. The nodes tau_k are 0.625 ps
apart, or a quarter sigma_j where that is finer, and reach 10 sigma_j. Where the estimate is lower than
what the jitter beyond them could add, they go on outwards in steps of 10 sigma_j until that share is
under 0.1 %, because a far edge then sets the estimate. Q is evaluated in logs from a Chebyshev fit of
erfc, so estimates far below 1e-300 still compare.

The bathtub is the estimate at every 5 ps from the far-end symbol boundary, taken as the far-end msb
step's 50 % point, to one UI after it. Its best phase has the lowest estimate, and its width is the span
around the best phase where the estimate is at most 1e-12, with each wall interpolated in log10. A
bathtub that stays below 1e-12 up to an end of the UI has no width and fails.

Benches
-------

The model bench (``benches/model.py``, bench ``model``) runs the block runs at the corner, then the
RTL's self-test under cocotb on the model through the logic's ``run_selftest``, and prints the self-test
word clocks (counted by the RTL), the codes it found, the model's far-end eye at best phase over the
whole PRBS13 and on the lane's segment, the pad eye at the sampling instant, the scan openings and the
figures of the bathtub below. It writes the bathtub as ``bathtub.json`` (phase, log10) in the run folder,
and ``make bathtub CORNER=tt`` runs the bench and draws it with ``scripts/plot_bathtub.py`` into
``doc/bathtub_tt.png``.

.. list-table::
   :header-rows: 1

   * - figure
     - content
   * - ``ber_phase_ps``
     - the bathtub's best phase, from the far-end symbol boundary
   * - ``ber_log10_estimate``
     - estimated log10 bit error rate at that phase
   * - ``ber_log10_at_eye_phase``
     - the estimate at the phase of the largest no-noise eye (``eye_phase_ps`` is that phase from half
       a UI after the boundary)
   * - ``bathtub_width_ps``
     - the bathtub's width at 1e-12

``make scan CORNER=tt`` compares the model's scan openings and far-end eyes, from the committed
parameters of that corner, with a transistor lane on exactly the symbols that lane sent and at its codes.
The transistor run is a short one of the scan's own (64 preamble and 128 compared PRBS13 symbols at trim
code 16, through the kit header and cells of ``make model-params``); ``LANE=folder`` takes a lane bench run
instead. The transistor pad eye is taken at the lane's own sampling instant, and the same per-eye count is
made on its pad samples. ``scripts/plot_scan.py`` draws the mismatch count against threshold.

Results
-------

The parameter rows below come from the committed ``tests/cases/model_*.json``, written at commit c22fb17
by the model bench's block runs (``make model-params``), which hold the drawn driver's extraction, the
sampler with its pass-gate copies and the decoupling, with every other block from its schematic. The
self-test, eye and error-rate rows come from the model bench in ``make release`` at commit 7e76446, which
made its own block runs with the same circuits and the threshold DAC's step response: the RTL under
cocotb with 2 mV rms of Gaussian noise at the sampler, run through the logic's ``run_selftest``, and the
model's eyes and bathtub at the codes it returned. All are model figures.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - block runs, ngspice CPU (s), committed parameters and release run
     - 335, 290
     - 292, 248
     - 387, 345
   * - sampling instant from the pad UI centre (ps)
     - -11.1
     - 39.5
     - -47.4
   * - sampler threshold at offset trim -16, 0, 16 (mV)
     - -29.4, 0.7, 28.8
     - -35.4, -0.7, 35.9
     - -29.8, 0.5, 28.3
   * - self-test word clocks, result
     - 378,593, passed
     - 378,593, passed
     - 378,593, passed
   * - codes found (trim_msb, trim_lsb, ofs_trim)
     - 14, 17, -1
     - 8, 8, 0
     - 21, 27, -1
   * - far-end eye, whole PRBS13, best phase, no noise: upper, mid, lower (mV)
     - 106.8, 105.5, 103.1
     - 103.2, 99.1, 101.1
     - 113.1, 112.9, 109.7
   * - far-end eye on the lane's segment (mV)
     - 132.9, 119.8, 134.9
     - 122.4, 115.5, 124.3
     - 145.1, 127.5, 144.1
   * - far-end bathtub: best phase from the symbol boundary (ps), estimated log10 bit error rate there, 2 mV rms noise and 5 ps rms jitter
     - 235, -102.6
     - 235, -96.8
     - 230, -106.8
   * - the same estimate at the phase of the largest eye without noise, where the slope estimate gave -20.8, -46.9 and -15.0
     - -7.8
     - -11.6
     - -6.1
   * - bathtub width at 1e-12 (ps)
     - 225.2
     - 225.5
     - 224.3

The threshold DAC runs from vdd to vss, so its codes 16, 48, 80 and 112 stand for -315, -105, 105 and
315 mV at ff (1.26 V) and for +-285 and +-95 mV at ss. The level loop trims the levels to those
points. Before the driver's trim centre moved (design notes, LSB weight and trim centre), that asked
more of the LSB trim at ff than its range held; the loop now ends at 21 and 27 there.

With the sampler of commit 6eb42ec, the model bench at the ss_cold crossing (ss, 1.14 V, -40 C,
``make crossing BENCH=model CROSSING=ss_cold``) gave 343,904 word clocks with the self-test passed, codes 13, 19 and 2, and a
far-end eye of 102.9, 96.8 and 99.5 mV over the whole PRBS13. Its block runs put the sampling instant
70.6 ps after the UI centre, and the sampler threshold at trim codes -16, 0 and 16 at -2.5, -0.7 and
3.1 mV, so the offset trim barely acts there.

``make scan CORNER=tt`` at commit 3f6e2ac (an earlier sampler) compared the model with a transistor run of its own (schematic,
PRBS13 with 64 preamble and 128 compared symbols, trims at 16, no logic, 20 ps largest time step).

.. list-table::
   :header-rows: 1

   * - eye (mV)
     - upper
     - mid
     - lower
   * - transistor pad at the sampling instant (schematic)
     - 163.3
     - 165.1
     - 164.5
   * - model scan openings
     - 168.7
     - 181.2
     - 168.7
   * - transistor far end at best phase (schematic)
     - 116.2
     - 113.0
     - 113.1
   * - model far end at best phase
     - 128.1
     - 126.3
     - 127.0

The largest differences are 9.8 % (scan against the transistor pad eye) and 12.3 % (far-end eye).
``doc/margin_scan.png`` shows the mismatch count of each eye against the threshold for both.

.. image:: margin_scan.png
