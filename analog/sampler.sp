* monitor sampler, a strongarm on the pads clocked through a copy of the data path
.subckt sampler inp inn refp refn p0 p0b p90 p90b p180 p180b p270 p270b c312 c312b mp0 mp1 cal_en
+ of0 of1 of2 of3 of4 of5 vbs mon_dec vdd vss

* static selects
xndm0 mp0b mp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static select, minimum size
xpdm0 mp0b mp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static select, minimum size
xndm1 mp1b mp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static select, minimum size
xpdm1 mp1b mp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static select, minimum size
xndcal calb cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static select, minimum size
xpdcal calb cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static select, minimum size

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
xnh1 half1 rep2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ delay stage
xph1 half1 rep2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ delay stage
xnlh1 vss half1 vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 $ fanout 3 with the next stage
xplh1 vdd half1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 $ fanout 3 with the next stage
xnh2 half2 half1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ delay stage
xph2 half2 half1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ delay stage
xnlh2 vss half2 vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 $ fanout 3 with the next stage
xplh2 vdd half2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 $ fanout 3 with the next stage
xnhck sclk half2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ sharp edge on the tail gate
xphck sclk half2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ sharp edge on the tail gate

* input pass gates and calibration short
xntip inp calb gip vss sg13_lv_nmos w=3u l=0.13u ng=1 $ both halves are weak at mid-rail at ss, so it is wide
xptip inp cal_en gip vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ both halves are weak at mid-rail at ss, so it is wide
xntin inn calb gin vss sg13_lv_nmos w=3u l=0.13u ng=1 $ both halves are weak at mid-rail at ss, so it is wide
xptin inn cal_en gin vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ both halves are weak at mid-rail at ss, so it is wide
xntsh gip cal_en gin vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ shorts the pair at its own common mode
xptsh gip calb gin vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ shorts the pair at its own common mode

* strongarm, pmos inputs because the pads sit near 0.57 V at ss
xtail tail sclk vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 $ evaluates while sclk is low, about 30 mV across it at ss
xisp dn gip tail vdd sg13_lv_pmos w=5u l=0.13u ng=1 $ vsg near 0.58 V at ss, about 5 fF of gate on the pad
xisn dp gin tail vdd sg13_lv_pmos w=5u l=0.13u ng=1 $ vsg near 0.58 V at ss, about 5 fF of gate on the pad
xirp dp refp tail vdd sg13_lv_pmos w=5u l=0.13u ng=1 $ same as the signal pair so the threshold follows the dac
xirn dn refn tail vdd sg13_lv_pmos w=5u l=0.13u ng=1 $ same as the signal pair so the threshold follows the dac
xlpa outa outb dn vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ cross-coupled pull-up
xlpb outb outa dp vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ cross-coupled pull-up
xlna outa outb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ cross-coupled pull-down
xlnb outb outa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ cross-coupled pull-down
* dn and dp are not reset. They start one threshold above ground, which saves about 100 ps at ss.
xrsouta outa sclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ resets the output while sclk is high
xrsoutb outb sclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ resets the output while sclk is high

* offset trim, sign and magnitude sinks on the integrating nodes
* the 0.125 uA unit is below what a device on vbs can carry, so vbs is mirrored down once more
* every unit is a 0.4u finger, so narrow-width effects scale with the code
xtb0 trimp vbs vss vss sg13_lv_nmos w=0.2u l=1u ng=1 $ 1 uA from vbs
xtb1 trimp trimp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ diode, l=1u for matching
xtb2 trimn trimp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ 1 uA into the unit diode
xtb3 trimn trimn vss vss sg13_lv_nmos w=3.2u l=1u ng=8 $ diode of eight 0.4u fingers, 0.125 uA a unit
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
* a negative code inverts the magnitude bits and adds one unit on dn, so both signs see the same load
xnop0a selp0 of0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xnop0b selp0 of5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpop0a selp0 of0b op0_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpop0b op0_x of5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xnon0a seln0 of0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xnon0b seln0 of5b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpon0a seln0 of0 on0_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpon0b on0_x of5b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xos0p dp selp0 trim0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ trim switch, small to keep the node light
xos0n dn seln0 trim0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ trim switch, small to keep the node light
xoc0 trim0 trimn vss vss sg13_lv_nmos w=0.4u l=1u ng=1 $ 1 unit
xnop1a selp1 of1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xnop1b selp1 of5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpop1a selp1 of1b op1_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpop1b op1_x of5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xnon1a seln1 of1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xnon1b seln1 of5b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpon1a seln1 of1 on1_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpon1b on1_x of5b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xos1p dp selp1 trim1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ trim switch, small to keep the node light
xos1n dn seln1 trim1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ trim switch, small to keep the node light
xoc1 trim1 trimn vss vss sg13_lv_nmos w=0.8u l=1u ng=2 $ 2 units
xnop2a selp2 of2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xnop2b selp2 of5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpop2a selp2 of2b op2_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpop2b op2_x of5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xnon2a seln2 of2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xnon2b seln2 of5b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpon2a seln2 of2 on2_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpon2b on2_x of5b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xos2p dp selp2 trim2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ trim switch, small to keep the node light
xos2n dn seln2 trim2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ trim switch, small to keep the node light
xoc2 trim2 trimn vss vss sg13_lv_nmos w=1.6u l=1u ng=4 $ 4 units
xnop3a selp3 of3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xnop3b selp3 of5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpop3a selp3 of3b op3_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpop3b op3_x of5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xnon3a seln3 of3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xnon3b seln3 of5b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpon3a seln3 of3 on3_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpon3b on3_x of5b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xos3p dp selp3 trim3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ trim switch, small to keep the node light
xos3n dn seln3 trim3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ trim switch, small to keep the node light
xoc3 trim3 trimn vss vss sg13_lv_nmos w=3.2u l=1u ng=8 $ 8 units
xnop4a selp4 of4b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xnop4b selp4 of5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpop4a selp4 of4b op4_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpop4b op4_x of5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xnon4a seln4 of4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xnon4b seln4 of5b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpon4a seln4 of4 on4_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpon4b on4_x of5b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xos4p dp selp4 trim4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ trim switch, small to keep the node light
xos4n dn seln4 trim4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ trim switch, small to keep the node light
xoc4 trim4 trimn vss vss sg13_lv_nmos w=6.4u l=1u ng=16 $ 16 units
xos5n dn of5 trim5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ trim switch, small to keep the node light
xoc5 trim5 trimn vss vss sg13_lv_nmos w=0.4u l=1u ng=1 $ 1 unit
xosd dp vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ off, balances the drain load of os5n

* sr latch
xnya ya outa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ trips near vdd/2, above the common rise of both outputs
xpya ya outa vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ trips near vdd/2, above the common rise of both outputs
xnyb yb outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ trips near vdd/2, above the common rise of both outputs
xpyb yb outb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ trips near vdd/2, above the common rise of both outputs
xnsqa dq yb sq_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ sr latch
xnsqb sq_x dqb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ sr latch
xpsqa dq yb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ sr latch
xpsqb dq dqb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ sr latch
xnsqba dqb ya sqb_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ sr latch
xnsqbb sqb_x dq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ sr latch
xpsqba dqb ya vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ sr latch
xpsqbb dqb dq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ sr latch

* retiming chain
* the first stage runs on psel, which tracks the sampling clock over corners
xnfac1 fa_c psel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ local clock, inverted
xpfac1 fa_c psel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ local clock, inverted
xnfac2 fa_cd fa_c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ local clock, true
xpfac2 fa_cd fa_c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ local clock, true
xnfati dq fa_c fa_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ master input, open while the clock is low
xpfati dq fa_cd fa_m vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ master input, open while the clock is low
xnfam fa_mb fa_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ master loop
xpfam fa_mb fa_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ master loop
xnfafm fa_m fa_mb fa_fmn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper, master
xnfafmc fa_fmn fa_cd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper clocked while the master holds
xpfafm fa_m fa_mb fa_fmp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, master
xpfafmc fa_fmp fa_c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper clocked while the master holds
xnfats fa_mb fa_cd fa_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ slave input, open while the clock is high
xpfats fa_mb fa_c fa_s vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ slave input, open while the clock is high
xnfaq qa fa_s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ slave loop and output
xpfaq qa fa_s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ slave loop and output
xnfafs fa_s qa fa_fsn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper, slave
xnfafsc fa_fsn fa_c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper clocked while the slave holds
xpfafs fa_s qa fa_fsp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, slave
xpfafsc fa_fsp fa_cd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper clocked while the slave holds

* one or two hops on fixed phases, chosen by mon_phase so that every edge is 400 ps from its data
xnfbc1 fb_c p270 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ local clock, inverted
xpfbc1 fb_c p270 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ local clock, inverted
xnfbc2 fb_cd fb_c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ local clock, true
xpfbc2 fb_cd fb_c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ local clock, true
xnfbti qa fb_c fb_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ master input, open while the clock is low
xpfbti qa fb_cd fb_m vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ master input, open while the clock is low
xnfbm fb_mb fb_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ master loop
xpfbm fb_mb fb_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ master loop
xnfbfm fb_m fb_mb fb_fmn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper, master
xnfbfmc fb_fmn fb_cd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper clocked while the master holds
xpfbfm fb_m fb_mb fb_fmp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, master
xpfbfmc fb_fmp fb_c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper clocked while the master holds
xnfbts fb_mb fb_cd fb_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ slave input, open while the clock is high
xpfbts fb_mb fb_c fb_s vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ slave input, open while the clock is high
xnfbq qb fb_s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ slave loop and output
xpfbq qb fb_s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ slave loop and output
xnfbfs fb_s qb fb_fsn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper, slave
xnfbfsc fb_fsn fb_c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper clocked while the slave holds
xpfbfs fb_s qb fb_fsp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, slave
xpfbfsc fb_fsp fb_cd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper clocked while the slave holds
xnhs0a h90a qb hs0_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xnhs0b hs0_x mp1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xphs0a h90a qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xphs0b h90a mp1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xnhs1a h90b qa hs1_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xnhs1b hs1_x mp1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xphs1a h90b qa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xphs1b h90b mp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xnhs2a d90 h90a hs2_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xnhs2b hs2_x h90b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xphs2a d90 h90a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xphs2b d90 h90b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xnfcc1 fc_c p90 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ local clock, inverted
xpfcc1 fc_c p90 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ local clock, inverted
xnfcc2 fc_cd fc_c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ local clock, true
xpfcc2 fc_cd fc_c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ local clock, true
xnfcti d90 fc_c fc_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ master input, open while the clock is low
xpfcti d90 fc_cd fc_m vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ master input, open while the clock is low
xnfcm fc_mb fc_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ master loop
xpfcm fc_mb fc_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ master loop
xnfcfm fc_m fc_mb fc_fmn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper, master
xnfcfmc fc_fmn fc_cd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper clocked while the master holds
xpfcfm fc_m fc_mb fc_fmp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, master
xpfcfmc fc_fmp fc_c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper clocked while the master holds
xnfcts fc_mb fc_cd fc_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ slave input, open while the clock is high
xpfcts fc_mb fc_c fc_s vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ slave input, open while the clock is high
xnfcq qc fc_s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ slave loop and output
xpfcq qc fc_s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ slave loop and output
xnfcfs fc_s qc fc_fsn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper, slave
xnfcfsc fc_fsn fc_c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper clocked while the slave holds
xpfcfs fc_s qc fc_fsp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, slave
xpfcfsc fc_fsp fc_cd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper clocked while the slave holds
* the p180 hop takes p180 and p180b straight from the clock buffer, without local inverters,
* because two gate delays here push the mon_phase 3 data too close to the falling edge of clk312
xnfdti qa p180b fd_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ master input, open while the clock is low
xpfdti qa p180 fd_m vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ master input, open while the clock is low
xnfdm fd_mb fd_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ master loop
xpfdm fd_mb fd_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ master loop
xnfdfm fd_m fd_mb fd_fmn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper, master
xnfdfmc fd_fmn p180 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper clocked while the master holds
xpfdfm fd_m fd_mb fd_fmp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, master
xpfdfmc fd_fmp p180b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper clocked while the master holds
xnfdts fd_mb p180 fd_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ slave input, open while the clock is high
xpfdts fd_mb p180b fd_s vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ slave input, open while the clock is high
xnfdq qd fd_s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ slave loop and output
xpfdq qd fd_s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ slave loop and output
xnfdfs fd_s qd fd_fsn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper, slave
xnfdfsc fd_fsn p180b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper clocked while the slave holds
xpfdfs fd_s qd fd_fsp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, slave
xpfdfsc fd_fsp p180 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper clocked while the slave holds

* last stage on the falling edge of clk312
xndk1a k1 mp0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xndk1b k1 mp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpdk1a k1 mp0b dk1_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpdk1b dk1_x mp1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xndk3a k3 mp0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xndk3b k3 mp1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static decode
xpdk3a k3 mp0b dk3_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xpdk3b dk3_x mp1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ static decode
xnls0a l0 qc ls0_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xnls0b ls0_x mp0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xpls0a l0 qc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xpls0b l0 mp0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xnls1a l1 qa ls1_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xnls1b ls1_x k1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xpls1a l1 qa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xpls1b l1 k1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xnls3a l3 qd ls3_x vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xnls3b ls3_x k3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xpls3a l3 qd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xpls3b l3 k3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series, about a unit inverter
xnlsa dl l0 ls_x1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ three in series, about a unit inverter
xnlsb ls_x1 l1 ls_x2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ three in series, about a unit inverter
xnlsc ls_x2 l3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ three in series, about a unit inverter
xplsa dl l0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ three in series, about a unit inverter
xplsb dl l1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ three in series, about a unit inverter
xplsc dl l3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ three in series, about a unit inverter
xnfec1 fe_c c312b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ local clock, inverted
xpfec1 fe_c c312b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ local clock, inverted
xnfec2 fe_cd fe_c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ local clock, true
xpfec2 fe_cd fe_c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ local clock, true
xnfeti dl fe_c fe_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ master input, open while the clock is low
xpfeti dl fe_cd fe_m vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ master input, open while the clock is low
xnfem fe_mb fe_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ master loop
xpfem fe_mb fe_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ master loop
xnfefm fe_m fe_mb fe_fmn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper, master
xnfefmc fe_fmn fe_cd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper clocked while the master holds
xpfefm fe_m fe_mb fe_fmp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, master
xpfefmc fe_fmp fe_c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper clocked while the master holds
xnfets fe_mb fe_cd fe_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ slave input, open while the clock is high
xpfets fe_mb fe_c fe_s vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ slave input, open while the clock is high
xnfeq mon_dec fe_s vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ slave loop, drives mon_dec to the logic
xpfeq mon_dec fe_s vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ slave loop, drives mon_dec to the logic
xnfefs fe_s mon_dec fe_fsn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper, slave
xnfefsc fe_fsn fe_c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper clocked while the slave holds
xpfefs fe_s mon_dec fe_fsp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, slave
xpfefsc fe_fsp fe_cd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper clocked while the slave holds

* wires
cest_gip gip vss 1f $ estimated wire load
cest_gin gin vss 1f $ estimated wire load
cest_dn dn vss 2f $ estimated wire load
cest_dp dp vss 2f $ estimated wire load
cest_outa outa vss 2f $ estimated wire load
cest_outb outb vss 2f $ estimated wire load
cest_sclk sclk vss 5f $ estimated wire load
cest_psel psel vss 5f $ estimated wire load
cest_dq dq vss 2f $ estimated wire load
cest_qa qa vss 4f $ estimated wire load
cest_qb qb vss 2f $ estimated wire load
cest_qc qc vss 2f $ estimated wire load
cest_qd qd vss 2f $ estimated wire load
cest_dl dl vss 2f $ estimated wire load
cest_mon_dec mon_dec vss 5f $ estimated wire load
.ends sampler
