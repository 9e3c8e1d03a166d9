* lower chain segment, nmos switches
* Exactly one path of each segment conducts, so every segment always has one switch and
* two resistor heads in series. Only the body length then changes with the code.
.subckt thr_dac_cell_n top bottom inc incb vss len=4.9u
xrs top long vss rppd w=1u l={len} b=0 $ 1u plus 2^k steps of 3.9u, 1 kohm each
xrb top short vss rppd w=1u l=1u b=0 $ same heads as the segment, so only its body counts
xms long inc bottom vss sg13_lv_nmos w=10u l=0.13u ng=2 $ about 100 ohm, a tenth of a step
xmb short incb bottom vss sg13_lv_nmos w=10u l=0.13u ng=2 $ matches xms
.ends thr_dac_cell_n

* upper chain segment, pmos switches
.subckt thr_dac_cell_p top bottom inc incb vdd vss len=4.9u
xms top incb long vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ about 130 ohm within 0.4 V of vdd
xmb top inc short vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ matches xms
xrs long bottom vss rppd w=1u l={len} b=0 $ 1u plus 2^k steps of 3.9u, 1 kohm each
xrb short bottom vss rppd w=1u l=1u b=0 $ same heads as the segment
.ends thr_dac_cell_p

.subckt thr_dac th0 th1 th2 th3 th4 th5 th6 refp refn vdd vss

* code complements
xi0p thb0 th0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static, minimum
xi0n thb0 th0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum
xi1p thb1 th1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static, minimum
xi1n thb1 th1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum
xi2p thb2 th2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static, minimum
xi2n thb2 th2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum
xi3p thb3 th3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static, minimum
xi3n thb3 th3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum
xi4p thb4 th4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static, minimum
xi4n thb4 th4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum
xi5p thb5 th5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static, minimum
xi5n thb5 th5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum
xi6p thb6 th6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static, minimum
xi6n thb6 th6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum

* The strings run from vdd to vss, so the step is VDD/192 (6.25 mV at 1.2 V) and scales with
* the supply. That is acceptable because the level loop uses only ratios of codes, and the pad
* common mode is VDD/2 as well.
* The lsb segments sit next to the rails. Switch resistance then moves least with the code.

* refp string, upper segments in for a 0 bit and lower segments for a 1 bit
xpa0 vdd pa1 thb0 th0 vdd vss thr_dac_cell_p len=4.9u $ 1 step
xpa1 pa1 pa2 thb1 th1 vdd vss thr_dac_cell_p len=8.8u $ 2 steps
xpa2 pa2 pa3 thb2 th2 vdd vss thr_dac_cell_p len=16.6u $ 4 steps
xpa3 pa3 pa4 thb3 th3 vdd vss thr_dac_cell_p len=32.2u $ 8 steps
xpa4 pa4 pa5 thb4 th4 vdd vss thr_dac_cell_p len=63.4u $ 16 steps
xpa5 pa5 pa6 thb5 th5 vdd vss thr_dac_cell_p len=125.8u $ 32 steps
xpa6 pa6 pa7 thb6 th6 vdd vss thr_dac_cell_p len=250.6u $ 64 steps
xrpa pa7 refp vss rppd w=1u l=491.80u b=0 $ 128 steps less the fixed segment resistance
xrpb refp pb7 vss rppd w=1u l=488.15u b=0 $ 3.65u shorter, not 3.9u, for 0 V at code 64 with switch resistance
xpb6 pb7 pb6 th6 thb6 vss thr_dac_cell_n len=250.6u $ 64 steps
xpb5 pb6 pb5 th5 thb5 vss thr_dac_cell_n len=125.8u $ 32 steps
xpb4 pb5 pb4 th4 thb4 vss thr_dac_cell_n len=63.4u $ 16 steps
xpb3 pb4 pb3 th3 thb3 vss thr_dac_cell_n len=32.2u $ 8 steps
xpb2 pb3 pb2 th2 thb2 vss thr_dac_cell_n len=16.6u $ 4 steps
xpb1 pb2 pb1 th1 thb1 vss thr_dac_cell_n len=8.8u $ 2 steps
xpb0 pb1 vss th0 thb0 vss thr_dac_cell_n len=4.9u $ 1 step

* refn string, mirrored, with the segments switched the other way
xna0 vdd na1 th0 thb0 vdd vss thr_dac_cell_p len=4.9u $ 1 step
xna1 na1 na2 th1 thb1 vdd vss thr_dac_cell_p len=8.8u $ 2 steps
xna2 na2 na3 th2 thb2 vdd vss thr_dac_cell_p len=16.6u $ 4 steps
xna3 na3 na4 th3 thb3 vdd vss thr_dac_cell_p len=32.2u $ 8 steps
xna4 na4 na5 th4 thb4 vdd vss thr_dac_cell_p len=63.4u $ 16 steps
xna5 na5 na6 th5 thb5 vdd vss thr_dac_cell_p len=125.8u $ 32 steps
xna6 na6 na7 th6 thb6 vdd vss thr_dac_cell_p len=250.6u $ 64 steps
xrna na7 refn vss rppd w=1u l=488.15u b=0 $ mirror of xrpb
xrnb refn nb7 vss rppd w=1u l=491.80u b=0 $ mirror of xrpa
xnb6 nb7 nb6 thb6 th6 vss thr_dac_cell_n len=250.6u $ 64 steps
xnb5 nb6 nb5 thb5 th5 vss thr_dac_cell_n len=125.8u $ 32 steps
xnb4 nb5 nb4 thb4 th4 vss thr_dac_cell_n len=63.4u $ 16 steps
xnb3 nb4 nb3 thb3 th3 vss thr_dac_cell_n len=32.2u $ 8 steps
xnb2 nb3 nb2 thb2 th2 vss thr_dac_cell_n len=16.6u $ 4 steps
xnb1 nb2 nb1 thb1 th1 vss thr_dac_cell_n len=8.8u $ 2 steps
xnb0 nb1 vss thb0 th0 vss thr_dac_cell_n len=4.9u $ 1 step

* sampler kickback
xcp refp vss cap_cmim w=26u l=26u $ 1 pF, about 0.8 mV of kickback ripple
xcn refn vss cap_cmim w=26u l=26u $ matches xcp

cest_refp refp vss 5f $ estimated wire load
cest_refn refn vss 5f $ estimated wire load
.ends thr_dac
