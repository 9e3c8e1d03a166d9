Lane bring-up
=============

The lane bench was first closed on behavioural stand-ins of all nine leaf cells (``tests/cases/standins.sp``), so that the stimulus, the latency search, the comparison and the eye measurement were proven on a known case. The stand-ins were then replaced by the transistor cells one at a time, in data-path order, each step a run of ``benches/lane.py`` at tt (the typical models, 1.20 V, 25 C) with the cells of commit 15909bd. The last row is the lane of the clean-clone CI run named in the README, with every cell in transistors.

.. list-table::
   :header-rows: 1

   * - cells in transistors
     - symbol errors
     - smallest far-end eye (mV)
     - pad common mode (V)
     - energy (pJ/bit)
     - monitor errors
     - sampling instant (ps)
     - ngspice CPU (s)
   * - none
     - 0
     - 125.6
     - 0.600
     - 3.12
     - 0
     - +16
     - 21
   * - clkbuf
     - 0
     - 125.4
     - 0.600
     - 2.78
     - 0
     - +13
     - 68
   * - and ser8to4
     - 0
     - 125.3
     - 0.600
     - 2.69
     - 0
     - +13
     - 161
   * - and mux4
     - 0
     - 123.4
     - 0.600
     - 2.58
     - 0
     - +194
     - 287
   * - and predrv
     - 0
     - 121.2
     - 0.600
     - 2.34
     - 0
     - +44
     - 263
   * - and driver
     - 0
     - 201.0
     - 0.590 to 0.644
     - 4.02
     - 0
     - +14
     - 323
   * - and bias
     - 0
     - 121.0
     - 0.591 to 0.605
     - 2.72
     - 0
     - +12
     - 318
   * - and thr_dac
     - 0
     - 121.0
     - 0.591 to 0.605
     - 2.65
     - 0
     - +12
     - 380
   * - and sampler
     - 0
     - 120.1
     - 0.590 to 0.605
     - 2.58
     - 0
     - -137
     - 453
   * - and pad_esd (all)
     - 0
     - 120.1
     - 0.590 to 0.605
     - 2.58
     - 0
     - -137
     - 296

The first row is the stand-in run of the lane's own test. The stand-in sampler samples a fixed 220 ps after its phase, so the sampling instant moves with the transistor data path until the transistor sampler, with its replica delay, replaces it. The stand-in bias sets a driver bias that the transistor driver does not expect, so the driver row runs at about 1.7 times its current (eye 201 mV) until the transistor bias is in. The first transistor lane, before the bench started its clocks in their running state, is described in ``doc/design_notes.rst``. CPU times depend on how many runs share the machine. The swap rows ran eight at once, and the last row ran beside the other benches of the CI run.
