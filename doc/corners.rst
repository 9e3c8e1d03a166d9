Corners and crossings
=====================

Sign-off runs every bench at the three locked corners: tt (1.20 V, 25 C, typical passives), ss (1.14 V, 105 C, passives wcs) and ff (1.26 V, -40 C, passives bcs). The specification's ranges also allow the crossings below, which ``corners/crossings.toml`` defines on top of ``signoff/nelquo.toml``. Each block's shortest bench was run once at each crossing, outside CI, with ``make crossing BENCH=name CROSSING=name``.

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
     - rlm_trimmed 0.987 to 0.998, untrimmed 0.991 to 0.999, common mode 0.566 to 0.572 V (16 samples)
     - met
   * - driver
     - ff_hot_low
     - rlm_trimmed 0.985 to 0.999, untrimmed 0.983 to 0.991, common mode 0.566 to 0.573 V
     - met
   * - driver
     - ff_wcs
     - rlm_trimmed 0.977 to 0.999, untrimmed 0.985 to 0.992, common mode 0.626 to 0.633 V
     - rlm met; the stretch of 0.98 missed by one sample (0.977), from the level loop's resolution
   * - driver
     - ss_bcs
     - rlm_trimmed 0.988 to 0.999, untrimmed 0.987 to 0.995, common mode 0.566 to 0.573 V
     - met
   * - cmfb
     - ss_cold, ff_hot_low, ff_wcs, ss_bcs
     - phase margin 52.3, 67.0, 65.2 and 60.5 degrees, loop gain at least 51.7 dB
     - met (45.9 degrees at ss_cold before the amplifier was resized)
   * - startup
     - ss_cold, ff_hot_low, ff_wcs, ss_bcs
     - settles from a dead H-bridge in 0.98, 1.77, 1.66 and 1.34 us to within 0.04 mV of the operating point
     - met, no second operating point
   * - model
     - ss_cold
     - self-test 343,904 word clocks and passed, model far-end eye 96.8 mV; the offset trim moved the threshold by only -2.5, -0.7 and +3.1 mV at codes -16, 0 and 16 (sampler of that time)
     - selftest, model_eye and selftest_pass met; the weak trim is listed under the sampler
   * - sampler_timing
     - ss_cold
     - retiming slack 281.5 ps, gap 503.1 ps, no wrong decision, latency 4 at every phase, threshold at code 64 -0.06 mV
     - met; the monitor gave no decision here before the double-tail comparator
   * - sampler_timing
     - ff_hot_low
     - slack 459.0 ps (450.8 ps at -40 C), gap 545.8 ps, no wrong decision, latency 4, threshold -1.69 mV
     - met
   * - sampler_timing
     - ff_wcs
     - slack 389.2 ps, gap 452.4 ps, no wrong decision, latency 4, threshold 0.06 mV
     - met
   * - sampler_timing
     - ss_bcs
     - slack 268.1 ps (281.5 ps at -40 C), gap 493.7 ps, no wrong decision, latency 4, threshold -0.06 mV
     - met
   * - lane
     - ff_hot_low, ff_wcs, ss_bcs
     - sampling instant -44.0, -56.1 and +32.6 ps from the pad UI centre, 0 errors, far-end eye 111.8, 120.4 and 107.4 mV, pad common mode 0.561 to 0.575, 0.622 to 0.639 and 0.564 to 0.572 V
     - met (runs with the final sampler netlist before the lane took its codes from the logic)
   * - lane
     - ss_cold
     - not finished in this round
     - not run to the end; the sampler's own bench holds the monitor there
