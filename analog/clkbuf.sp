* clock receiver with true and complement outputs of matched delay
.subckt clkbuf in out outb vdd vss

* receiver
xn1 x in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small input load on the 50 ohm line
xp1 x in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 2:1 puts the threshold near vdd/2
xn2 y x vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ drives both branches, fan-out about 3
xp2 y x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ balanced edges

* true branch, pass gate stands in for one inverter delay
xnt yt vdd y vss sg13_lv_nmos w=1u l=0.13u ng=1 $ always on, matches inverter b1
xpt yt vss y vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ always on, matches inverter b1
xna1 za yt vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as b2
xpa1 za yt vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ same as b2
xna2 out za vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ about 100 fF of clock load
xpa2 out za vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ about 100 fF of clock load

* complement branch
xnb1 yb y vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 $ delay set to the pass gate
xpb1 yb y vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 $ delay set to the pass gate
xnb2 zb yb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as a1
xpb2 zb yb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ same as a1
xnb3 outb zb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ same as a2
xpb3 outb zb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ same as a2

* phase aligners
xnk1 zb za vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, pulls the inner nodes into antiphase
xpk1 zb za vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, pulls the inner nodes into antiphase
xnk2 za zb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, pulls the inner nodes into antiphase
xpk2 za zb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, pulls the inner nodes into antiphase
xnk3 outb out vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ a fifth of the output stage
xpk3 outb out vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ a fifth of the output stage
xnk4 out outb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ a fifth of the output stage
xpk4 out outb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ a fifth of the output stage

* wires
cest_out out vss 20f $ estimated wire load
cest_outb outb vss 20f $ estimated wire load
.ends clkbuf
