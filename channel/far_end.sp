.subckt far_end inp inn vdd vss
xpadp inp vdd vss pad_esd $ receiver pad, 200 fF
xpadn inn vdd vss pad_esd $ receiver pad, 200 fF

* termination
rterm inp inn 100 $ 100 ohm differential, a plain resistor because it stands for the other die's termination
.ends far_end
