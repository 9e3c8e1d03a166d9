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
