* monitor sampler, a double-tail comparator on the pads clocked through a copy of the data path

* static flip-flop, q follows d at the rising edge of ck
.subckt sampler_dff d ck ckb q vdd vss wn=1u wp=2u
xnmi d ckb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ master input, open while ck is low
xpmi d ck m vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ master input, open while ck is low
xnm mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ master loop
xpm mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ master loop
xnmk m mb mkn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper, master
xnmkc mkn ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper clocked while the master holds
xpmk m mb mkp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, master
xpmkc mkp ckb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper clocked while the master holds
xnsi mb ck s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ slave input, open while ck is high
xpsi mb ckb s vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ slave input, open while ck is high
xnq q s vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ slave loop and output
xpq q s vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ slave loop and output
xnsk s q skn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper, slave
xnskc skn ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper clocked while the slave holds
xpsk s q skp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, slave
xpskc skp ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper clocked while the slave holds
.ends sampler_dff

* y is a while s is high and b while it is low
.subckt sampler_mux a b s sb y vdd vss
xna1 na a ma vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xna2 ma s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xpa1 na a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
xpa2 na s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
xnb1 nb b mb vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xnb2 mb sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xpb1 nb b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
xpb2 nb sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
xny1 y na my vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xny2 my nb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xpy1 y na vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
xpy2 y nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
.ends sampler_mux

* y is a, b or c while its select is high, the selects one-hot
.subckt sampler_mux3 a b c sa sb sc y vdd vss
xna1 na a ma vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xna2 ma sa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xpa1 na a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
xpa2 na sa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
xnb1 nb b mb vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xnb2 mb sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xpb1 nb b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
xpb2 nb sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
xnc1 nc c mc vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xnc2 mc sc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xpc1 nc c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
xpc2 nc sc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
xny1 y na my1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ three in series, about a unit inverter
xny2 my1 nb my2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ three in series, about a unit inverter
xny3 my2 nc vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ three in series, about a unit inverter
xpy1 y na vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
xpy2 y nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
xpy3 y nc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up
.ends sampler_mux3

.subckt sampler inp inn refp refn p0 p0b p90 p90b p180 p180b p270 p270b c312 c312b mp0 mp1 cal_en
+ of0 of1 of2 of3 of4 of5 vbs mon_dec0 mon_dec1 vdd vss

* static selects
xndm0 mp0b mp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static select, minimum size
xpdm0 mp0b mp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static select, minimum size
xndm1 mp1b mp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static select, minimum size
xpdm1 mp1b mp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static select, minimum size
xndcal calb cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static select, minimum size
xpdcal calb cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static select, minimum size
* The threshold pair's pass gates sit on vdd and vss. Held only by a minimum inverter and the logic's
* output, calb and cal_en bounced by about 9 mV with every evaluation, and the pad pair's gates took up to
* 1.3 mV more differential and 2.6 mV less common mode than the threshold pair's at ss, -40 C.
xccalb calb vdd cap_cmim w=18.4u l=18.4u $ about 500 fF, keeps calb on vdd like the threshold pass gates
xccal cal_en vss cap_cmim w=18.4u l=18.4u $ about 500 fF, keeps cal_en on vss like the threshold pass gates

* select windows and mux, half-size copy of the data path gates
xnw0a win0 mp0b win0_x1 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ half of the data path select gate, same stack order
xnw0b win0_x1 p0 win0_x2 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ half of the data path select gate, same stack order
xnw0c win0_x2 mp1b vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ half of the data path select gate, same stack order
xpw0a win0 mp1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of the data path select gate, same stack order
xpw0b win0 p0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of the data path select gate, same stack order
xpw0c win0 mp0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of the data path select gate, same stack order
xnw1a win1 mp0 win1_x1 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ half of the data path select gate, same stack order
xnw1b win1_x1 p90 win1_x2 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ half of the data path select gate, same stack order
xnw1c win1_x2 mp1b vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ half of the data path select gate, same stack order
xpw1a win1 mp1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of the data path select gate, same stack order
xpw1b win1 p90 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of the data path select gate, same stack order
xpw1c win1 mp0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of the data path select gate, same stack order
xnw2a win2 mp0b win2_x1 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ half of the data path select gate, same stack order
xnw2b win2_x1 p180 win2_x2 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ half of the data path select gate, same stack order
xnw2c win2_x2 mp1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ half of the data path select gate, same stack order
xpw2a win2 mp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of the data path select gate, same stack order
xpw2b win2 p180 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of the data path select gate, same stack order
xpw2c win2 mp0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of the data path select gate, same stack order
xnw3a win3 mp0 win3_x1 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ half of the data path select gate, same stack order
xnw3b win3_x1 p270 win3_x2 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ half of the data path select gate, same stack order
xnw3c win3_x2 mp1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ half of the data path select gate, same stack order
xpw3a win3 mp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of the data path select gate, same stack order
xpw3b win3 p270 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of the data path select gate, same stack order
xpw3c win3 mp0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of the data path select gate, same stack order
xnsa psel win0 psel_x1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ half of the data path mux gate
xnsb psel_x1 win1 psel_x2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ half of the data path mux gate
xnsc psel_x2 win2 psel_x3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ half of the data path mux gate
xnsd psel_x3 win3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ half of the data path mux gate
xps0 psel win0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ half of the data path mux gate
xps1 psel win1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ half of the data path mux gate
xps2 psel win2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ half of the data path mux gate
xps3 psel win3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ half of the data path mux gate

* pre-driver copy
xnr1 rep1 psel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pre-driver copy
xpr1 rep1 psel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ pre-driver copy
xnlr1 vss rep1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ fanout 3 with the next stage
xplr1 vdd rep1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ fanout 3 with the next stage
xnr2 rep2 rep1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pre-driver copy
xpr2 rep2 rep1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ pre-driver copy
xnlr2 vss rep2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ fanout 3 with the next stage
xplr2 vdd rep2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ fanout 3 with the next stage

* half-UI delay
* The middle stage is current-starved from vbs, so its delay follows the reference current and not
* the process. The rest of the path tracks the data path.
xnb0 sbp vbs vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA, same as the vbs diode
xpb1 sbp sbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ local diode, keeps the switching off vbs
xpb2 sbn sbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ 10 uA into the nmos diode
xnb3 sbn sbn vss vss sg13_lv_nmos w=2u l=1u ng=1 $ local diode
xnh1 half1 rep2 hn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch
xnhs hn sbn vss vss sg13_lv_nmos w=5u l=1u ng=2 $ 25 uA, starved fall, sets the sampling instant
xph1 half1 rep2 hp vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ switch
xphs hp sbp vdd vdd sg13_lv_pmos w=10u l=1u ng=5 $ 25 uA, starved rise, keeps the 0.8 ns evaluation window
xnh2 half2 half1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ delay stage
xph2 half2 half1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ delay stage
xnlh2 vss half2 vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 $ fanout 3 with the next stage
xplh2 vdd half2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 $ fanout 3 with the next stage
xnhck sclk half2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ sharp edge on the tail gate
xphck sclk half2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ sharp edge on the tail gate

* input pass gates and calibration
* At ss, 1.14 V, -40 C both halves of a pass gate at the pads' 0.57 V common mode sit near threshold,
* and with the pmos well on vdd the gate nodes followed the pads with about 350 ps, so a decision took
* the symbol before. The pmos wells sit on their own pads, which removes the body effect.
xntip inp calb gip vss sg13_lv_nmos w=3u l=0.13u ng=1 $ both halves are weak at mid-rail at ss, so it is wide
xptip inp cal_en gip inp sg13_lv_pmos w=12u l=0.13u ng=4 $ well on the pad, so no body effect: the pair has 2.6 kohm at ss, 1.14 V, -40 C, against 11.4 kohm for 3u/6u with the well on vdd
xntin inn calb gin vss sg13_lv_nmos w=3u l=0.13u ng=1 $ both halves are weak at mid-rail at ss, so it is wide
xptin inn cal_en gin inn sg13_lv_pmos w=12u l=0.13u ng=4 $ well on the pad, so no body effect: the pair has 2.6 kohm at ss, 1.14 V, -40 C, against 11.4 kohm for 3u/6u with the well on vdd
* In calibration both gates sit on the pads' common mode from a resistor tap. Its capacitor takes the
* comparator's kick as the pads do, so the trim holds at the pads.
xrcmp inp padcm vss rhigh w=0.5u l=12u b=0 $ about 40 kohm, 0.1 % of the pad load
xrcmn inn padcm vss rhigh w=0.5u l=12u b=0 $ about 40 kohm, matches xrcmp
xccm padcm vss cap_cmim w=8u l=8u $ about 100 fF, half a pad
xntcp gip cal_en padcm vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ half size: its drain loads gip in mission
xptcp gip calb padcm padcm sg13_lv_pmos w=3u l=0.13u ng=1 $ half size, well on padcm: the pair has 9.9 kohm at ss, 1.14 V, -40 C, against 11.4 kohm for 3u/6u with the well on vdd
xntcn gin cal_en padcm vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ half size: its drain loads gin in mission
xptcn gin calb padcm padcm sg13_lv_pmos w=3u l=0.13u ng=1 $ half size, well on padcm: the pair has 9.9 kohm at ss, 1.14 V, -40 C, against 11.4 kohm for 3u/6u with the well on vdd

* reference pass gates
* The dac reaches its pair through a copy of the pad side's pass gates and calibration switches. With
* the dac straight on its gates, only the pad pair's gates moved with the comparator's kick, and with
* pads and dac at one common mode the flip at code 112 lay 77 mV beyond the dac at tt.
xntrp refp vdd grp vss sg13_lv_nmos w=3u l=0.13u ng=1 $ same as xntip, always on
xptrp refp vss grp refp sg13_lv_pmos w=12u l=0.13u ng=4 $ same as xptip, always on, well on its input
xntrn refn vdd grn vss sg13_lv_nmos w=3u l=0.13u ng=1 $ same as xntin, always on
xptrn refn vss grn refn sg13_lv_pmos w=12u l=0.13u ng=4 $ same as xptin, always on, well on its input
xndrp grp vss refp vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ off copy of xntcp, its drain load on grp
xpdrp grp vdd refp refp sg13_lv_pmos w=3u l=0.13u ng=1 $ off copy of xptcp, its drain load on grp
xndrn grn vss refn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ off copy of xntcn, its drain load on grn
xpdrn grn vdd refn refn sg13_lv_pmos w=3u l=0.13u ng=1 $ off copy of xptcn, its drain load on grn

* double-tail comparator, pmos inputs because the pads sit near 0.55 V at ss
* The pairs sit in a well on tail, free of body effect, and are drawn in four fingers, and the hold
* devices are 3u. At ss, 1.14 V, -40 C the pad must then hold a symbol 120 ps after sclk falls, against
* 175 ps with one finger, the well on vdd and 4u hold devices.
* The first stage integrates dn and dp from ground and the latch starts from vdd on its own tail, so
* no nmos and pmos threshold stack on one node, which a strongarm cannot avoid at 1.14 V and -40 C.
xtail tail sclk vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 $ evaluates while sclk is low, four fingers like the pairs
xisp dn gip tail tail sg13_lv_pmos w=10u l=0.13u ng=4 $ about 10 fF of gate on the pad, wide for current at ss and -40 C; well on tail and four fingers for current
xisn dp gin tail tail sg13_lv_pmos w=10u l=0.13u ng=4 $ about 10 fF of gate on the pad, wide for current at ss and -40 C; well on tail and four fingers for current
xirp dp grp tail tail sg13_lv_pmos w=10u l=0.13u ng=4 $ same as the signal pair so the threshold follows the dac
xirn dn grn tail tail sg13_lv_pmos w=10u l=0.13u ng=4 $ same as the signal pair so the threshold follows the dac
xrsdn dn sclk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ resets the integrating node while sclk is high
xrsdp dp sclk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ resets the integrating node while sclk is high
xnlt sclkb sclk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ latch clock
xplt sclkb sclk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ latch clock
xltail lt sclkb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ latch tail
xlna outa outb lt vss sg13_lv_nmos w=1u l=0.26u ng=1 $ cross-coupled pull-down, long and narrow for a small offset
xlnb outb outa lt vss sg13_lv_nmos w=1u l=0.26u ng=1 $ cross-coupled pull-down, long and narrow for a small offset
xlpa outa outb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ cross-coupled pull-up
xlpb outb outa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ cross-coupled pull-up
xlra outa dp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ holds outa high until dp has risen; 3u rather than 4u cuts the hold asked of the pad at ss, -40 C from 140 to 120 ps
xlrb outb dn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ holds outb high until dn has risen; 3u rather than 4u cuts the hold asked of the pad at ss, -40 C from 140 to 120 ps

* offset trim, a current sink on each integrating node
* The code steers 1 uA units into the mirror diodes, so the load on dp and dn is the same at every code.
* Switches on those nodes would trim through their capacitance, about 10 mV a unit.
xtb0 trimp vbs vss vss sg13_lv_nmos w=0.2u l=1u ng=1 $ 1 uA from vbs
xtb1 trimp trimp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ unit diode, l=1u for matching
xtbp gp trimp vdd vdd sg13_lv_pmos w=3u l=1u ng=3 $ 3 uA always on, so the mirror settles within a decision
xtbn gn trimp vdd vdd sg13_lv_pmos w=3u l=1u ng=3 $ 3 uA always on, the same on the other side
xdgp gp gp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ mirror diode
xdgn gn gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ mirror diode
xtrp dp gp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ 1:1, about 2 mV a code at the input
xtrn dn gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ 1:1, about 2 mV a code at the input
xnob0 of0b of0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static select, minimum size
xpob0 of0b of0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static select, minimum size
xnob1 of1b of1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static select, minimum size
xpob1 of1b of1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static select, minimum size
xnob2 of2b of2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static select, minimum size
xpob2 of2b of2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static select, minimum size
xnob3 of3b of3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static select, minimum size
xpob3 of3b of3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static select, minimum size
xnob4 of4b of4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static select, minimum size
xpob4 of4b of4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static select, minimum size
xnob5 of5b of5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static select, minimum size
xpob5 of5b of5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static select, minimum size
* a negative code inverts the magnitude bits and adds one unit on dn
xnsp0a spb0 of0 sp0_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xnsp0b sp0_x of5b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xpsp0a spb0 of0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xpsp0b spb0 of5b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xnsn0a snb0 of0b sn0_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xnsn0b sn0_x of5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xpsn0a snb0 of0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xpsn0b snb0 of5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xup0 up0 trimp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ 1 unit
xwp0 gp spb0 up0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ unit switch
xun0 un0 trimp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ 1 unit
xwn0 gn snb0 un0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ unit switch
xnsp1a spb1 of1 sp1_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xnsp1b sp1_x of5b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xpsp1a spb1 of1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xpsp1b spb1 of5b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xnsn1a snb1 of1b sn1_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xnsn1b sn1_x of5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xpsn1a snb1 of1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xpsn1b snb1 of5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xup1 up1 trimp vdd vdd sg13_lv_pmos w=2u l=1u ng=2 $ 2 units
xwp1 gp spb1 up1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ unit switch
xun1 un1 trimp vdd vdd sg13_lv_pmos w=2u l=1u ng=2 $ 2 units
xwn1 gn snb1 un1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ unit switch
xnsp2a spb2 of2 sp2_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xnsp2b sp2_x of5b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xpsp2a spb2 of2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xpsp2b spb2 of5b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xnsn2a snb2 of2b sn2_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xnsn2b sn2_x of5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xpsn2a snb2 of2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xpsn2b snb2 of5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xup2 up2 trimp vdd vdd sg13_lv_pmos w=4u l=1u ng=4 $ 4 units
xwp2 gp spb2 up2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ unit switch
xun2 un2 trimp vdd vdd sg13_lv_pmos w=4u l=1u ng=4 $ 4 units
xwn2 gn snb2 un2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ unit switch
xnsp3a spb3 of3 sp3_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xnsp3b sp3_x of5b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xpsp3a spb3 of3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xpsp3b spb3 of5b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xnsn3a snb3 of3b sn3_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xnsn3b sn3_x of5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xpsn3a snb3 of3b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xpsn3b snb3 of5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xup3 up3 trimp vdd vdd sg13_lv_pmos w=8u l=1u ng=8 $ 8 units
xwp3 gp spb3 up3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ unit switch
xun3 un3 trimp vdd vdd sg13_lv_pmos w=8u l=1u ng=8 $ 8 units
xwn3 gn snb3 un3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ unit switch
xnsp4a spb4 of4 sp4_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xnsp4b sp4_x of5b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xpsp4a spb4 of4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xpsp4b spb4 of5b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xnsn4a snb4 of4b sn4_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xnsn4b sn4_x of5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xpsn4a snb4 of4b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xpsn4b snb4 of5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static decode
xup4 up4 trimp vdd vdd sg13_lv_pmos w=16u l=1u ng=16 $ 16 units
xwp4 gp spb4 up4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ unit switch
xun4 un4 trimp vdd vdd sg13_lv_pmos w=16u l=1u ng=16 $ 16 units
xwn4 gn snb4 un4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ unit switch
xun5 un5 trimp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ 1 unit
xwn5 gn of5b un5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ unit switch

* sr latch, set by the output that falls
* inverters keep the latch's state-dependent load, and so hysteresis, off outa and outb
xnya ya outa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same load on both outputs whatever the state
xpya ya outa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ same load on both outputs whatever the state
xnyb yb outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same load on both outputs whatever the state
xpyb yb outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ same load on both outputs whatever the state
xnsqa dq yb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor latch
xnsqb dq dqb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor latch
xpsqa dq yb sq_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nor latch, two in series
xpsqb sq_x dqb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nor latch, two in series
xnsqba dqb ya vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor latch
xnsqbb dqb dq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor latch
xpsqba dqb ya sqb_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nor latch, two in series
xpsqbb sqb_x dq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nor latch, two in series

* phase decode
xnk0a k0 mp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xnk0b k0 mp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpk0a k0 mp0 k0_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpk0b k0_x mp1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xnk1a k1 mp0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xnk1b k1 mp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpk1a k1 mp0b k1_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpk1b k1_x mp1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xnk2a k2 mp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xnk2b k2 mp1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpk2a k2 mp0 k2_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpk2b k2_x mp1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xnk3a k3b mp0 k3_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xnk3b k3_x mp1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static decode
xpk3a k3b mp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static decode
xpk3b k3b mp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static decode
xnk3 k3 k3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpk3 k3 k3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static decode
xnoda outer k1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xnodb outer k2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpoda outer k1 od_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpodb od_x k2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xnod inner outer vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpod inner outer vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static decode

* retiming chain
* The first flip-flop runs on rep2 of the next sample, about 0.4 ns before sclk falls, so it tracks
* the sampling clock between the slowest and the fastest decision. The second runs on the falling edge
* of psel. Fixed-phase hops then bring every phase selection to ph90, or ph180 for mon_phase 3, at
* least 400 ps from both edges of clk312.
* two inverters hold the decision about 40 ps longer at ff: in a trial with sclk 20 ps earlier the faster
* comparator left the first flip-flop 409 ps from its data change at ff, -40 C (705 ps at ss); 477 ps now
xndq1 dqi dq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ hold delay, minimum size
xpdq1 dqi dq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ hold delay, minimum size
xndq2 dqd dqi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ hold delay, minimum size
xpdq2 dqd dqi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ hold delay, minimum size
xfl dqd rep2 rep1 ql vdd vss sampler_dff wn=0.5u wp=1u
xncb1 cb psel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ local clock, rises as psel falls
xpcb1 cb psel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ local clock, rises as psel falls
xncb2 cbb cb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ local clock, inverted
xpcb2 cbb cb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ local clock, inverted
xfb ql cb cbb qb vdd vss sampler_dff wn=1u wp=2u
* the fixed-phase hops take their clocks straight from the clock buffers, because local inverters
* would push the data too close to the next edge at ss
xf270 qb p270 p270b q270 vdd vss sampler_dff wn=0.5u wp=1u
xf180 qb p180 p180b q180 vdd vss sampler_dff wn=0.5u wp=1u
xm90 qb q180 q270 k0 k1 k2 d90 vdd vss sampler_mux3
xf90 d90 p90 p90b q90 vdd vss sampler_dff wn=0.5u wp=1u
xmal qb q90 k3 k3b al vdd vss sampler_mux

* two decisions a clk312 cycle
* Position k reaches the rising edge of clk312 at phases 1 and 2 and the falling edge at phases 0 and
* 3, so the final flip-flops swap their sources with the phase. At phases 0 and 3 it waits half a cycle
* on the rising edge, because a flip-flop fed from the same edge would see its data change at once.
xfr al c312 c312b qr vdd vss sampler_dff wn=0.5u wp=1u
xff al c312b c312 qf vdd vss sampler_dff wn=0.5u wp=1u
xff2 qf c312 c312b qf2 vdd vss sampler_dff wn=0.5u wp=1u
xms0 qr qf2 inner outer d0 vdd vss sampler_mux
xms1 al qr inner outer d1 vdd vss sampler_mux
xfo0 d0 c312b c312 mon_dec0 vdd vss sampler_dff wn=1.5u wp=3u
xfo1 d1 c312b c312 mon_dec1 vdd vss sampler_dff wn=1.5u wp=3u

* wires
cest_gip gip vss 1f $ estimated wire load
cest_gin gin vss 1f $ estimated wire load
cest_grp grp vss 1f $ estimated wire load
cest_grn grn vss 1f $ estimated wire load
cest_dn dn vss 2f $ estimated wire load
cest_gp gp vss 2f $ estimated wire load
cest_gn gn vss 2f $ estimated wire load
cest_dp dp vss 2f $ estimated wire load
cest_outa outa vss 2f $ estimated wire load
cest_outb outb vss 2f $ estimated wire load
cest_half1 half1 vss 2f $ estimated wire load
cest_sclk sclk vss 5f $ estimated wire load
cest_psel psel vss 5f $ estimated wire load
cest_dq dq vss 2f $ estimated wire load
cest_ql ql vss 2f $ estimated wire load
cest_qb qb vss 4f $ estimated wire load
cest_al al vss 3f $ estimated wire load
cest_mon_dec0 mon_dec0 vss 5f $ estimated wire load
cest_mon_dec1 mon_dec1 vss 5f $ estimated wire load
.ends sampler
