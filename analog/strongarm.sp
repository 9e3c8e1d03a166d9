* monitor comparator, a pmos-input strongarm on the pads and the threshold dac through like pass gates

.subckt strongarm inp inn refp refn sclk outp outn vdd vss

* pass gates
* The dac reaches its pair through a copy of the pad side's pass gates, so both pairs see the same
* path and the far-code threshold follows the dac at every corner.
xntp inp vdd gip vss sg13_lv_nmos w=3u l=0.13u ng=1 $ as the double-tail's pass gate
xptp inp vss gip inp sg13_lv_pmos w=12u l=0.13u ng=4 $ well on the pad, 2.6 kohm for the pair at ss, -40 C
xntn inn vdd gin vss sg13_lv_nmos w=3u l=0.13u ng=1 $ matches xntp
xptn inn vss gin inn sg13_lv_pmos w=12u l=0.13u ng=4 $ matches xptp
xntrp refp vdd grp vss sg13_lv_nmos w=3u l=0.13u ng=1 $ copy of xntp
xptrp refp vss grp refp sg13_lv_pmos w=12u l=0.13u ng=4 $ copy of xptp
xntrn refn vdd grn vss sg13_lv_nmos w=3u l=0.13u ng=1 $ copy of xntp
xptrn refn vss grn refn sg13_lv_pmos w=12u l=0.13u ng=4 $ copy of xptp

* reset phase for the pmos switches
xnck sclkb sclk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the node precharge
xpck sclkb sclk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives the node precharge

* input stage, evaluating while sclk is low
* The pairs sit in a well about 0.3 V under vdd, which gives them about 2.4 times the current of a
* well on vdd at the pads' 0.57 V at ss, 1.14 V, -40 C.
xtail tl sclk vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ wide, so the tail drop takes little of the pairs' overdrive
xsx x gip tl nwl sg13_lv_pmos w=8u l=0.13u ng=4 $ signal pair
xsy y gin tl nwl sg13_lv_pmos w=8u l=0.13u ng=4 $ signal pair
xrx y grp tl nwl sg13_lv_pmos w=8u l=0.13u ng=4 $ threshold pair, the same as the signal pair
xry x grn tl nwl sg13_lv_pmos w=8u l=0.13u ng=4 $ threshold pair

* integrating nodes reset to one pmos threshold above vss
* A pmos follower leaves x and y about abs(Vtp) above vss rather than at vss, so they start nearer
* the level at which the cross-coupled pmos conducts.
xpcx x sclkb vss x sg13_lv_pmos w=2u l=0.13u ng=1 $ follower precharge, well on x for no body effect
xpcy y sclkb vss y sg13_lv_pmos w=2u l=0.13u ng=1 $ follower precharge
xeq x sclk y vss sg13_lv_nmos w=2u l=0.13u ng=1 $ equalises the two nodes, so the precharge's mismatch leaves no offset

* latch
xpa oa ob x nwl sg13_lv_pmos w=4u l=0.13u ng=1 $ cross-coupled pmos; the forward-biased well lowers abs(Vtp) as x rises past nwl
xpb ob oa y nwl sg13_lv_pmos w=4u l=0.13u ng=1 $ cross-coupled pmos; the forward-biased well lowers abs(Vtp) as x rises past nwl
xna oa ob vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ cross-coupled nmos
xnb ob oa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ cross-coupled nmos
xroa oa sclk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ output reset
xrob ob sclk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ output reset

* well bias of the pairs and the latch pmos
* The divider follows vdd, so the forward bias stays under 0.4 V at 1.26 V. The capacitor holds the
* well to vdd while tl and the latch move.
xrw1 vdd nwl vss rhigh w=0.5u l=12u b=0 $ top of the divider, 0.29 of vdd (0.33 V at 1.14 V, 0.36 V at 1.26 V), about 9 uA through both
xrw2 nwl vss vss rhigh w=0.5u l=30u b=0 $ bottom of the divider
xcw nwl vdd cap_cmim w=8u l=8u $ about 100 fF

* output buffers
* The winning node rises from vss, so two inverters give outputs that rise with a decision.
xnia oab oa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum load on the latch
xpia oab oa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum load on the latch
xnib obb ob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum load on the latch
xpib obb ob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum load on the latch
xnop outp obb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the retiming load
xpop outp obb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the retiming load
xnon outn oab vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the retiming load
xpon outn oab vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the retiming load
.ends strongarm
