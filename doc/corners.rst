Corners and crossings
=====================

Sign-off runs every bench at the three locked corners: tt (1.20 V, 25 C, typical passives), ss (1.14 V, 105 C, passives wcs) and ff (1.26 V, -40 C, passives bcs). The specification's ranges also allow the crossings below, which ``corners/crossings.toml`` defines on top of ``signoff/nelquo.toml``. Each block's shortest bench was run once at each crossing, outside CI, with ``make crossing BENCH=name CROSSING=name``. The driver, cmfb, startup and lane rows were run again at commit 8aa606d, after the driver's segment currents changed (design notes, LSB weight and trim centre); each lane run includes its block runs and the RTL's self-test on the model at that crossing. The sampler then changed (design notes, decisions that keep the last symbol at ss and -40 C), and its sampler_timing rows and the lane rows were run again at commit f51be2e, with the history run that the bench gained with it. The pad, channel and serializer rows come from the earlier round, whose circuits are unchanged, and the model row from the earlier round's driver and sampler. Every RLM figure below was computed with the project's earlier ratio, three times the smallest level step over the span, before the standard form of IEEE 802.3, Clause 120D.3.1.2 replaced it, and the crossings have not been run again since. The runs hold neither the package model nor the on-die decoupling, and ``make crossing BENCH=driver`` now stops at a crossing, because the driver bench reads the monitor's instant from a table that holds only tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - passives
   * - ss_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.14 V
     - 105 C
     - bcs
   * - ff_wcs
     - ff
     - 1.26 V
     - -40 C
     - wcs
   * - ss_bcs
     - ss
     - 1.14 V
     - 105 C
     - bcs

All figures are schematic. A row with ``at = {temp = [-40, 105]}`` runs at both temperatures whatever the crossing's own, so the serializer and monitor rows below were run at -40 and 105 C at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 14 14 50 22

   * - bench
     - crossing
     - result
     - outcome
   * - pad
     - all four
     - 213.0 fF (ss_cold), 188.3 fF (ff_hot_low), 212.4 fF (ff_wcs), 188.3 fF (ss_bcs)
     - pad_cap met
   * - channel
     - all four
     - 3.00 dB at 1.25 GHz, pulse error 0.106 % (the route has no corner)
     - met
   * - serializer
     - ss_cold
     - smallest slack 291.1 ps, order errors 0
     - met; failed before the supply-ramp start (numerical), held in CI by the rows at ss, -40 C
   * - serializer
     - ff_hot_low
     - 436.0 ps (446.5 ps at -40 C), order errors 0
     - met
   * - serializer
     - ff_wcs
     - 476.7 ps, order errors 0
     - met
   * - serializer
     - ss_bcs
     - 274.2 ps, order errors 0
     - met
   * - driver
     - ss_cold
     - rlm_trimmed 0.986 to 0.999, untrimmed 0.966 to 0.980, common mode 0.566 to 0.573 V (16 samples)
     - met
   * - driver
     - ff_hot_low
     - rlm_trimmed 0.982 to 0.995, untrimmed 0.982 to 0.995, common mode 0.566 to 0.573 V
     - met
   * - driver
     - ff_wcs
     - rlm_trimmed 0.981 to 1.000, untrimmed 0.982 to 0.995, common mode 0.626 to 0.634 V, nominal trims 5 and 2
     - met (before the driver change the stretch of 0.98 was missed by one sample at 0.977, from the level loop's resolution)
   * - driver
     - ss_bcs
     - rlm_trimmed 0.986 to 0.999, untrimmed 0.974 to 0.986, common mode 0.566 to 0.573 V
     - met
   * - cmfb
     - ss_cold, ff_hot_low, ff_wcs, ss_bcs
     - phase margin 53.2, 67.2, 65.5 and 61.1 degrees, loop gain at least 51.5 dB
     - met (45.9 degrees at ss_cold before the amplifier was resized)
   * - startup
     - ss_cold, ff_hot_low, ff_wcs, ss_bcs
     - settles from a dead H-bridge in 0.94, 1.75, 1.63 and 1.30 us to within 0.07 mV of the operating point
     - met, no second operating point
   * - model
     - ss_cold
     - self-test 343,904 word clocks and passed, model far-end eye 96.8 mV; the offset trim moved the threshold by only -2.5, -0.7 and +3.1 mV at codes -16, 0 and 16 (sampler of that time)
     - selftest, model_eye and selftest_pass met; the weak trim is listed under the sampler
   * - sampler_timing
     - ss_cold
     - retiming slack 281.6 ps (268.2 ps at 105 C), gap 493.8 ps, no wrong decision, no wrong decision in the history run (12 at -40 C with the earlier input pass gates), latency 4 at every phase, threshold at code 64 -0.06 mV
     - met; the monitor gave no decision here before the double-tail comparator
   * - sampler_timing
     - ff_hot_low
     - slack 466.6 ps (459.1 ps at 105 C), gap 558.0 ps, no wrong decision, none in the history run, latency 4, threshold -1.44 mV at 105 C
     - met
   * - sampler_timing
     - ff_wcs
     - slack 413.4 ps (449.6 ps at 105 C), gap 477.0 ps, no wrong decision, none in the history run, latency 4, threshold -2.31 mV at 105 C
     - met
   * - sampler_timing
     - ss_bcs
     - slack 268.2 ps at 105 C (281.6 ps at -40 C), gap 493.8 ps, no wrong decision, none in the history run, latency 4, threshold -0.19 mV
     - met
   * - lane
     - ss_cold
     - codes 13/13/0 from the RTL on the model (self-test passed); 0 far-end errors, far-end eye 108.5 mV, sampling instant +42.3 ps, pad common mode 0.569 to 0.572 V, RLM after trim 0.972 (pad) and 0.976 (far end), model and scan agreement 8.5 and 13.5 %, monitor errors 0 of 32
     - met; at 8aa606d, before the sampler change, 3 of 32 monitor decisions were wrong here (design notes, decisions that keep the last symbol at ss and -40 C)
   * - lane
     - ff_hot_low
     - codes 11/14/1; 0 errors, far-end eye 108.1 mV, sampling instant -46.0 ps, common mode 0.562 to 0.569 V, RLM after trim 0.970 and 0.968, agreement 8.3 and 9.3 %, monitor errors 0
     - met
   * - lane
     - ff_wcs
     - codes 14/20/-1; 0 errors, far-end eye 118.4 mV, sampling instant -58.1 ps, common mode 0.622 to 0.629 V, RLM after trim 0.953 and 0.950, agreement 16.7 and 7.7 %, monitor errors 0
     - met, with the far-end RLM after trim at the row's limit (0.950223)
   * - lane
     - ss_bcs
     - codes 16/16/0; 0 errors, far-end eye 109.0 mV, sampling instant +29.2 ps, common mode 0.567 to 0.570 V, RLM after trim 0.983 and 0.982, agreement 7.2 and 9.9 %, monitor errors 0
     - met
