* quarter-rate 4:1 with staggered retiming and select windows

.subckt mux4_dff d ck ckb q qb vdd vss

* master, open while ck is low
xnm1 mx d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum stack, data settles 400 ps early
xnm2 m ckb mx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clock next to the output node
xpm2 m ck px vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ clock next to the output node
xpm1 px d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for equal edges

* slave, open while ck is high
xns1 sx m vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives 6u of output inverters
xns2 s ck sx vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clock next to the output node
xps2 s ckb sy vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ clock next to the output node
xps1 sy m vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges

* static outputs
* q gets its own inverter from s, because a kick on qb from its pass gate would otherwise slow q
xno1 qb s vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ drives a pass gate or a flop
xpo1 qb s vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ drives a pass gate or a flop
xnx x s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light, only the q inverter
xpx x s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ light, only the q inverter
xno2 q x vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ drives a pass gate or a flop
xpo2 q x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ drives a pass gate or a flop
.ends mux4_dff

.subckt mux4_window a ab s sb vdd vss
xn1 sb ab n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a 0.5u inverter
xn2 n1 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a 0.5u inverter
xp1 sb a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
xp2 sb ab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
xn3 s sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two pass-gate nmos gates and wire
xp3 s sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ two pass-gate nmos gates and wire
.ends mux4_window

.subckt mux4_pass a b s sb vdd vss
xn a s b vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ pass gate wide enough to settle y in 100 ps
xp a sb b vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ pass gate wide enough to settle y in 100 ps
.ends mux4_pass

.subckt mux4 d0 d1 d2 d3 p0 p0b p90 p90b p180 p180b p270 p270b q qb vdd vss

* retiming, two quadrants ahead of each window
xf0 d0 p180 p180b a0 a0b vdd vss mux4_dff
xf1 d1 p270 p270b a1 a1b vdd vss mux4_dff
xg2 d2 p180 p180b e2 e2b vdd vss mux4_dff
xg3 d3 p180 p180b e3 e3b vdd vss mux4_dff
xf2 e2 p0 p0b a2 a2b vdd vss mux4_dff
xf3 e3 p90 p90b a3 a3b vdd vss mux4_dff

* select windows, input k while ph_k is high and ph_k+1 low
xw0 p0 p90b s0 s0b vdd vss mux4_window
xw1 p90 p180b s1 s1b vdd vss mux4_window
xw2 p180 p270b s2 s2b vdd vss mux4_window
xw3 p270 p0b s3 s3b vdd vss mux4_window

* true side
xt0 a0b y s0 s0b vdd vss mux4_pass
xt1 a1b y s1 s1b vdd vss mux4_pass
xt2 a2b y s2 s2b vdd vss mux4_pass
xt3 a3b y s3 s3b vdd vss mux4_pass
xnq q y vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ wide nmos speeds the slow rise of y, equal q edges
xpq q y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ one predrv input and wire, about 25 fF

* complement side
xc0 a0 yb s0 s0b vdd vss mux4_pass
xc1 a1 yb s1 s1b vdd vss mux4_pass
xc2 a2 yb s2 s2b vdd vss mux4_pass
xc3 a3 yb s3 s3b vdd vss mux4_pass
xnqb qb yb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ wide nmos speeds the slow rise of yb, equal qb edges
xpqb qb yb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ one predrv input and wire, about 25 fF

* output aligners
xnk1 qb q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ a fifth of the output stage
xpk1 qb q vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ a fifth of the output stage
xnk2 q qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ a fifth of the output stage
xpk2 q qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ a fifth of the output stage

* wires
cest_q q vss 10f $ estimated wire load
cest_qb qb vss 10f $ estimated wire load
cest_y y vss 3f $ estimated wire load
cest_yb yb vss 3f $ estimated wire load
cest_e2 e2 vss 3f $ estimated wire load
cest_e3 e3 vss 3f $ estimated wire load
.ends mux4
