* supply decoupling, one cell a rail
* NMOS gate capacitors in inversion (12.65 fF/um^2 at l=2u, tt) give eight times the MIM's 1.5 fF/um^2.
* Their gate leakage is 0.22 nA/pF at ff and 105 C, 0.1 mW over all rails, and above 1 V on the gate
* the capacitance stays within 5 % of its tt value at ss and ff.
* Each rail pairs a fast capacitor with an equal one behind rsil. Against the package's 1 nH loop
* (rail and ground) the fast one alone rings with a Q near 16, and the series resistor, close to
* sqrt(1 nH / C) of the rail's total, damps that resonance.
* The fast part holds the rail to 10 mV across the largest current pulse above the average that the
* rail's blocks draw (lane at tt, ideal supplies, 5 ps steps).

.subckt decap_drv vdd vss
xfast vss vdd vss vss sg13_lv_nmos w=1190u l=2u ng=119 $ 30 pF, pulses of 0.053 pC need 5 pF, raised because the cmfb's vdd/2 divider reads this rail
xslow vss damp vss vss sg13_lv_nmos w=1190u l=2u ng=119 $ 30 pF, damping branch
xdamp vdd damp vss rsil w=10u l=4.6u $ 4.1 ohm, sqrt(1 nH / 60 pF)
.ends decap_drv

.subckt decap_ser vdd vss
xfast vss vdd vss vss sg13_lv_nmos w=5930u l=2u ng=593 $ 150 pF, the 8:4 and pre-drivers draw 0.89 pC over 165 ps at tt, 89 pF for 10 mV, raised from 100 pF because the die ground then moved 24.3 mV at ff
xslow vss damp vss vss sg13_lv_nmos w=5930u l=2u ng=593 $ 150 pF, damping branch
xdamp vdd damp vss rsil w=10u l=1.3u $ 1.8 ohm, sqrt(1 nH / 300 pF), the heads are 0.9 ohm of it
.ends decap_ser

.subckt decap_clk vdd vss
xfast vss vdd vss vss sg13_lv_nmos w=1580u l=2u ng=158 $ 40 pF, pulses of 0.23 pC need 23 pF, raised because ripple here becomes clock-edge jitter
xslow vss damp vss vss sg13_lv_nmos w=1580u l=2u ng=158 $ 40 pF, damping branch
xdamp vdd damp vss rsil w=10u l=3.7u $ 3.5 ohm, sqrt(1 nH / 80 pF)
.ends decap_clk

.subckt decap_smp vdd vss
xfast vss vdd vss vss sg13_lv_nmos w=590u l=2u ng=59 $ 15 pF, pulses of 0.088 pC need 9 pF
xslow vss damp vss vss sg13_lv_nmos w=590u l=2u ng=59 $ 15 pF, damping branch
xdamp vdd damp vss rsil w=10u l=7u $ 5.8 ohm, sqrt(1 nH / 30 pF)
.ends decap_smp

.subckt decap_bias vdd vss
xfast vss vdd vss vss sg13_lv_nmos w=200u l=2u ng=20 $ 5 pF, the mirror draws dc only and sees the ground's bounce
xslow vss damp vss vss sg13_lv_nmos w=200u l=2u ng=20 $ 5 pF, damping branch
xdamp vdd damp vss rsil w=10u l=13u $ 10 ohm, sqrt(1 nH / 10 pF)
.ends decap_bias

.subckt decap vdd_drv vdd_ser vdd_clk vdd_smp vdd_bias vss
xdrv vdd_drv vss decap_drv
xser vdd_ser vss decap_ser
xclk vdd_clk vss decap_clk
xsmp vdd_smp vss decap_smp
xbias vdd_bias vss decap_bias
.ends decap
