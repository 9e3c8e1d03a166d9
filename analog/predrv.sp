* pre-driver for one leg of one segment

.subckt predrv d gp gn vdd vss

* input
xn1 a d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ 9 fF on the mux output
xp1 a d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ 2:1 for equal edges

* shared middle stage
xn2 b a vss vss sg13_lv_nmos w=7u l=0.13u ng=3 $ fanout about 5, the finals carry the edge rate
xp2 b a vdd vdd sg13_lv_pmos w=14u l=0.13u ng=6 $ 2:1 for equal edges

* Both final stages are ratioed so that each switch turns on fast and off slowly. The two
* legs then overlap in the on state, so a segment source never loses its path.
* Keep fingers near 2.5u. A 30u single-finger pmos has about half the drive of 3 fingers in the kit model.

* pmos switch gate, fast fall
xn3p gp b vss vss sg13_lv_nmos w=32u l=0.13u ng=13 $ two 100u pmos switch gates, 65 ps fall at ss
xp3p gp b vdd vdd sg13_lv_pmos w=28u l=0.13u ng=12 $ weak, crossover near 0.3 V

* nmos switch gate, fast rise
xp3n gn b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=13 $ two 40u nmos switch gates, 65 ps rise at ss
xn3n gn b vss vss sg13_lv_nmos w=7u l=0.13u ng=3 $ weak, crossover near 0.9 V

cest_a a vss 1f $ estimated wire load
cest_b b vss 3f $ estimated wire load
cest_gp gp vss 5f $ estimated wire load
cest_gn gn vss 5f $ estimated wire load
.ends predrv
