* 8:4 stage, C2MOS capture on the falling clock edge and a clocked 2:1 per output

.subckt ser8to4_dff d ck ckb s vdd vss

* master, open while ck is high
xnm1 mx d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, rails settle 400 ps early
xnm2 m ck mx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clock next to the output node
xpm2 m ckb px vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ clock next to the output node
xpm1 px d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for equal edges

* slave, open while ck is low
xns1 sx m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum stack
xns2 s ckb sx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clock next to the output node
xps2 s ck sy vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ clock next to the output node
xps1 sy m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for equal edges
.ends ser8to4_dff

.subckt ser8to4_sel low high ck ckb q vdd vss

* low input while ck is low
xnl1 lx low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum stack
xnl2 y ckb lx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clock next to the shared node
xpl2 y ck ly vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ clock next to the shared node
xpl1 ly low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for equal edges

* high input while ck is high
xnh1 hx high vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum stack
xnh2 y ck hx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clock next to the shared node
xph2 y ckb hy vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ clock next to the shared node
xph1 hy high vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for equal edges

* output
xno q y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two flop inputs and the wire to the 4:1
xpo q y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ two flop inputs and the wire to the 4:1
.ends ser8to4_sel

.subckt ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 clk clkb q0 q1 q2 q3 vdd vss

* capture
xc0 d0 clk clkb s0 vdd vss ser8to4_dff
xc1 d1 clk clkb s1 vdd vss ser8to4_dff
xc2 d2 clk clkb s2 vdd vss ser8to4_dff
xc3 d3 clk clkb s3 vdd vss ser8to4_dff
xc4 d4 clk clkb s4 vdd vss ser8to4_dff
xc5 d5 clk clkb s5 vdd vss ser8to4_dff
xc6 d6 clk clkb s6 vdd vss ser8to4_dff
xc7 d7 clk clkb s7 vdd vss ser8to4_dff

* bit j while clk is low, bit j+4 while it is high
xm0 s0 s4 clk clkb q0 vdd vss ser8to4_sel
xm1 s1 s5 clk clkb q1 vdd vss ser8to4_sel
xm2 s2 s6 clk clkb q2 vdd vss ser8to4_sel
xm3 s3 s7 clk clkb q3 vdd vss ser8to4_sel

* wires
cest_q0 q0 vss 10f $ estimated wire load
cest_q1 q1 vss 10f $ estimated wire load
cest_q2 q2 vss 10f $ estimated wire load
cest_q3 q3 vss 10f $ estimated wire load
.ends ser8to4
