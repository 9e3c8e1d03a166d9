.subckt bias iref vbn vbc vbs vdd vss

* reference diode
xref iref iref vss vss sg13_lv_nmos w=10u l=0.5u ng=5 $ 50 uA in five driver units of 2u, 10 uA each
xrfilt iref vbn vss rppd w=1u l=38u b=0 $ 10 kohm, carries no dc, filters the source reference

* pmos mirror
xmirror pbias iref vss vss sg13_lv_nmos w=2u l=0.5u $ one unit, 10 uA
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ 10 uA at about 0.5 V vsg
xpcmfb vbc pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ 10 uA to the vbc diode
xpsmp vbs pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ 10 uA to the vbs diode

* output diodes
xncmfb vbc vbc vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 10 uA, the cmfb tail (1u/1u) carries a quarter of this, 2.5 uA
xnsmp vbs vbs vss vss sg13_lv_nmos w=2u l=1u $ 10 uA, fixed for the sampler mirrors

* wire loads
cest_vbn vbn vss 20f $ estimated wire load
cest_vbc vbc vss 20f $ estimated wire load
cest_vbs vbs vss 20f $ estimated wire load
.ends bias
