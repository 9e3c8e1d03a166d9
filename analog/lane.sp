* transmitter lane: clocks, two serializer rails, pre-drivers, driver, bias, monitor, pads and decoupling
.include rail.sp

.subckt lane
+ rm0 rm1 rm2 rm3 rm4 rm5 rm6 rm7 rl0 rl1 rl2 rl3 rl4 rl5 rl6 rl7
+ clk312 ph0 ph90 ph180 ph270 iref
+ tm0 tm1 tm2 tm3 tm4 tl0 tl1 tl2 tl3 tl4
+ th0 th1 th2 th3 th4 th5 th6 of0 of1 of2 of3 of4 of5 mp0 mp1 cal_en mon_dec0 mon_dec1
+ txp txn vdd_drv vdd_ser vdd_clk vdd_smp vdd_bias vss

* clock receivers
xck312 clk312 c312 c312b vdd_clk vss clkbuf
xck0 ph0 p0 p0b vdd_clk vss clkbuf
xck90 ph90 p90 p90b vdd_clk vss clkbuf
xck180 ph180 p180 p180b vdd_clk vss clkbuf
xck270 ph270 p270 p270b vdd_clk vss clkbuf

* serializer rails
xmsb rm0 rm1 rm2 rm3 rm4 rm5 rm6 rm7 c312 c312b p0 p0b p90 p90b p180 p180b p270 p270b qm qmb vdd_ser vss rail
xlsb rl0 rl1 rl2 rl3 rl4 rl5 rl6 rl7 c312 c312b p0 p0b p90 p90b p180 p180b p270 p270b ql qlb vdd_ser vss rail

* pre-drivers, one per segment and leg
xpmp qm gp_mp gn_mp vdd_ser vss predrv
xpmn qmb gp_mn gn_mn vdd_ser vss predrv
xplp ql gp_lp gn_lp vdd_ser vss predrv
xpln qlb gp_ln gn_ln vdd_ser vss predrv

* output stage and bias
xdrv txp txn gp_mp gn_mp gp_mn gn_mn gp_lp gn_lp gp_ln gn_ln
+ tm0 tm1 tm2 tm3 tm4 tl0 tl1 tl2 tl3 tl4 vbn vbc vdd_drv vss driver
xbias iref vbn vbc vbs vdd_bias vss bias

* monitor
xdac th0 th1 th2 th3 th4 th5 th6 refp refn vdd_smp vss thr_dac
xsmp txp txn refp refn p0 p0b p90 p90b p180 p180b p270 p270b c312 c312b
+ mp0 mp1 cal_en of0 of1 of2 of3 of4 of5 vbs mon_dec0 mon_dec1 vdd_smp vss sampler

* pads
xpadp txp vdd_drv vss pad_esd
xpadn txn vdd_drv vss pad_esd

* decoupling
xdecap vdd_drv vdd_ser vdd_clk vdd_smp vdd_bias vss decap
.ends lane
