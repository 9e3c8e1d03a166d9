.subckt pad_esd pad vdd vss
xdvdd vdd pad vss diodevdd_2kv $ kit 2 kV clamp to vdd, about 25 fF at 0.6 V
xdvss vdd pad vss diodevss_2kv $ kit 2 kV clamp to vss, about 27 fF at 0.6 V

* bondpad
* the short strap from the pad to the clamps lies inside the pad's own 200 fF, so it has no separate estimate
xcpad pad vss cap_cmim w=9.9u l=9.9u $ stands for the empty bondpad model, tops the pad up to 200 fF
.ends pad_esd
