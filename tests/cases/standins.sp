* behavioural stand-ins of the nine lane cells
* a test case for the lane testbench only: B-sources, switches and ideal lines stand in for transistors

.func lg(v, s) {0.5*(1+tanh(25*(v/s-0.5)))}
.model sa_sw sw vt=0.5 vh=0 ron=50 roff=1e12

.subckt sa_latch d en q vdd vss
s1 d s en vss sa_sw
cs s vss 5f
bq q vss v = v(vdd,vss)*lg(v(s,vss), v(vdd,vss))
.ends sa_latch

* flip-flop on the rising edge of clk
.subckt sa_flop d clk q vdd vss
bmaster enm vss v = 1 - lg(v(clk,vss), v(vdd,vss))
bslave ens vss v = lg(v(clk,vss), v(vdd,vss))
xm d enm m vdd vss sa_latch
xs m ens q vdd vss sa_latch
.ends sa_flop

.subckt clkbuf in out outb vdd vss
cin in vss 20f
bo oi vss v = v(vdd,vss)*lg(v(in,vss), v(vdd,vss))
bob obi vss v = v(vdd,vss)*(1 - lg(v(in,vss), v(vdd,vss)))
ro oi out 100
rob obi outb 100
co out vss 10f
cob outb vss 10f
isup vdd vss 0.4m
.ends clkbuf

.subckt ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 clk clkb q0 q1 q2 q3 vdd vss
* capture on the falling edge of clk
xf0 d0 clkb s0 vdd vss sa_flop
xf1 d1 clkb s1 vdd vss sa_flop
xf2 d2 clkb s2 vdd vss sa_flop
xf3 d3 clkb s3 vdd vss sa_flop
xf4 d4 clkb s4 vdd vss sa_flop
xf5 d5 clkb s5 vdd vss sa_flop
xf6 d6 clkb s6 vdd vss sa_flop
xf7 d7 clkb s7 vdd vss sa_flop

* bit j while clk is low, bit j+4 while it is high
bh h vss v = lg(v(clk,vss), v(vdd,vss))
bq0 q0i vss v = v(vdd,vss)*lg(v(s0,vss)*(1-v(h,vss)) + v(s4,vss)*v(h,vss), v(vdd,vss))
bq1 q1i vss v = v(vdd,vss)*lg(v(s1,vss)*(1-v(h,vss)) + v(s5,vss)*v(h,vss), v(vdd,vss))
bq2 q2i vss v = v(vdd,vss)*lg(v(s2,vss)*(1-v(h,vss)) + v(s6,vss)*v(h,vss), v(vdd,vss))
bq3 q3i vss v = v(vdd,vss)*lg(v(s3,vss)*(1-v(h,vss)) + v(s7,vss)*v(h,vss), v(vdd,vss))
r0 q0i q0 100
r1 q1i q1 100
r2 q2i q2 100
r3 q3i q3 100
c0 q0 vss 5f
c1 q1 vss 5f
c2 q2 vss 5f
c3 q3 vss 5f
isup vdd vss 0.25m
.ends ser8to4

.subckt mux4 d0 d1 d2 d3 p0 p0b p90 p90b p180 p180b p270 p270b q qb vdd vss
* retiming
xr0 d0 p180 r0 vdd vss sa_flop
xr1 d1 p270 r1 vdd vss sa_flop
xa2 d2 p180 a2 vdd vss sa_flop
xr2 a2 p0 r2 vdd vss sa_flop
xa3 d3 p180 a3 vdd vss sa_flop
xr3 a3 p90 r3 vdd vss sa_flop

* input k while ph_k and not ph_k+1
bs0 s0 vss v = lg(v(p0,vss), v(vdd,vss))*lg(v(p90b,vss), v(vdd,vss))
bs1 s1 vss v = lg(v(p90,vss), v(vdd,vss))*lg(v(p180b,vss), v(vdd,vss))
bs2 s2 vss v = lg(v(p180,vss), v(vdd,vss))*lg(v(p270b,vss), v(vdd,vss))
bs3 s3 vss v = lg(v(p270,vss), v(vdd,vss))*lg(v(p0b,vss), v(vdd,vss))
bsum sum vss v = v(s0,vss)*v(r0,vss) + v(s1,vss)*v(r1,vss) + v(s2,vss)*v(r2,vss) + v(s3,vss)*v(r3,vss)
bq qi vss v = v(vdd,vss)*lg(v(sum,vss), v(vdd,vss))
bqb qbi vss v = v(vdd,vss)*(1 - lg(v(sum,vss), v(vdd,vss)))
rq qi q 100
rqb qbi qb 100
cq q vss 5f
cqb qb vss 5f
isup vdd vss 0.5m
.ends mux4

.subckt predrv d gp gn vdd vss
cd d vss 5f
bp gpi vss v = v(vdd,vss)*(1 - lg(v(d,vss), v(vdd,vss)))
bn gni vss v = v(vdd,vss)*(1 - lg(v(d,vss), v(vdd,vss)))
rp gpi gp 100
rn gni gn 100
cp gp vss 10f
cn gn vss 10f
isup vdd vss 0.5m
.ends predrv

* segment currents from the gate drives, 100 ohm back-termination, ideal common-mode source
.subckt driver txp txn gp_mp gn_mp gp_mn gn_mn gp_lp gn_lp gp_ln gn_ln
+ tm0 tm1 tm2 tm3 tm4 tl0 tl1 tl2 tl3 tl4 vbn vbc vdd vss
bcm cm vss v = 0.5*v(vdd,vss)
bcodem codem vss v = u(v(tm0,vss)-0.5*v(vdd,vss)) + 2*u(v(tm1,vss)-0.5*v(vdd,vss)) + 4*u(v(tm2,vss)-0.5*v(vdd,vss))
+ + 8*u(v(tm3,vss)-0.5*v(vdd,vss)) + 16*u(v(tm4,vss)-0.5*v(vdd,vss))
bcodel codel vss v = u(v(tl0,vss)-0.5*v(vdd,vss)) + 2*u(v(tl1,vss)-0.5*v(vdd,vss)) + 4*u(v(tl2,vss)-0.5*v(vdd,vss))
+ + 8*u(v(tl3,vss)-0.5*v(vdd,vss)) + 16*u(v(tl4,vss)-0.5*v(vdd,vss))
bonm onm vss v = (lg(v(gp_mn,vss), v(vdd,vss)) + lg(v(gn_mn,vss), v(vdd,vss)))/2
+ - (lg(v(gp_mp,vss), v(vdd,vss)) + lg(v(gn_mp,vss), v(vdd,vss)))/2
bonl onl vss v = (lg(v(gp_ln,vss), v(vdd,vss)) + lg(v(gn_ln,vss), v(vdd,vss)))/2
+ - (lg(v(gp_lp,vss), v(vdd,vss)) + lg(v(gn_lp,vss), v(vdd,vss)))/2
bim txn txp i = 4m*(1 + 0.01*(v(codem,vss)-16))*v(onm,vss)
bil txn txp i = 2m*(1 + 0.01*(v(codel,vss)-16))*v(onl,vss)
rtp txp ctap 50
rtn txn ctap 50
rcm ctap cm 1
cct ctap vss 20p
cvbn vbn vss 5f
cvbc vbc vss 5f
isup vdd vss 6.5m
.ends driver

.subckt bias iref vbn vbc vbs vdd vss
rref iref vss 10k
bvbn vbn vss v = 0.45
bvbc vbc vss v = 0.6
bvbs vbs vss v = 0.5
isup vdd vss 0.2m
.ends bias

.subckt thr_dac th0 th1 th2 th3 th4 th5 th6 refp refn vdd vss
bcode code vss v = u(v(th0,vss)-0.5*v(vdd,vss)) + 2*u(v(th1,vss)-0.5*v(vdd,vss)) + 4*u(v(th2,vss)-0.5*v(vdd,vss))
+ + 8*u(v(th3,vss)-0.5*v(vdd,vss)) + 16*u(v(th4,vss)-0.5*v(vdd,vss)) + 32*u(v(th5,vss)-0.5*v(vdd,vss))
+ + 64*u(v(th6,vss)-0.5*v(vdd,vss))
brp rpi vss v = 0.5*v(vdd,vss) + (v(code,vss)-64)*3.125m
brn rni vss v = 0.5*v(vdd,vss) - (v(code,vss)-64)*3.125m
rrp rpi refp 1k
rrn rni refn 1k
isup vdd vss 0.3m
.ends thr_dac

* 220 ps after the selected phase puts the decision near the pad UI centre
.subckt sampler inp inn refp refn p0 p0b p90 p90b p180 p180b p270 p270b c312 c312b
+ mp0 mp1 cal_en of0 of1 of2 of3 of4 of5 vbs mon_dec0 mon_dec1 vdd vss
bm0 m0 vss v = u(v(mp0,vss)-0.5*v(vdd,vss))
bm1 m1 vss v = u(v(mp1,vss)-0.5*v(vdd,vss))
bcal cal vss v = u(v(cal_en,vss)-0.5*v(vdd,vss))
bofs ofs vss v = u(v(of0,vss)-0.5*v(vdd,vss)) + 2*u(v(of1,vss)-0.5*v(vdd,vss)) + 4*u(v(of2,vss)-0.5*v(vdd,vss))
+ + 8*u(v(of3,vss)-0.5*v(vdd,vss)) + 16*u(v(of4,vss)-0.5*v(vdd,vss)) - 32*u(v(of5,vss)-0.5*v(vdd,vss))

* phase select and delay, sclk falls to sample as in the transistor sampler
bsel sel vss v = v(vdd,vss) - v(vdd,vss)*((1-v(m1,vss))*(1-v(m0,vss))*lg(v(p0,vss), v(vdd,vss))
+ + (1-v(m1,vss))*v(m0,vss)*lg(v(p90,vss), v(vdd,vss))
+ + v(m1,vss)*(1-v(m0,vss))*lg(v(p180,vss), v(vdd,vss))
+ + v(m1,vss)*v(m0,vss)*lg(v(p270,vss), v(vdd,vss)))
rsel sel line 50
tdelay line vss sclk vss z0=50 td=220p
rend sclk vss 1meg

* decision and retiming
bcmp cmp vss v = v(vdd,vss)*0.5*(1 + tanh(1000*((1-v(cal,vss))*v(inp,inn) - v(refp,refn) + 2m*v(ofs,vss))))
bsclkb sclkb vss v = v(vdd,vss) - v(sclk,vss)
xs1 cmp sclkb dec vdd vss sa_flop
* position k waits on the falling and then the rising edge of clk312, position k+4 on the rising
* edge, and both leave on the falling edge, three cycles after the byte was launched
xs2 dec c312b mi vdd vss sa_flop
xs3 mi c312 mj vdd vss sa_flop
xs4 dec c312 mk vdd vss sa_flop
xs5 mj c312b mo0 vdd vss sa_flop
xs6 mk c312b mo1 vdd vss sa_flop
rmon0 mo0 mon_dec0 100
rmon1 mo1 mon_dec1 100
cin1 inp vss 5f
cin2 inn vss 5f
cvbs vbs vss 5f
isup vdd vss 0.5m
.ends sampler

.subckt pad_esd pad vdd vss
cpad pad vss 200f
.ends pad_esd

.subckt decap_drv vdd vss
xc vdd vss cap_cmim w=80u l=80u
.ends decap_drv
.subckt decap_ser vdd vss
xc vdd vss cap_cmim w=80u l=80u
.ends decap_ser
.subckt decap_clk vdd vss
xc vdd vss cap_cmim w=80u l=80u
.ends decap_clk
.subckt decap_smp vdd vss
xc vdd vss cap_cmim w=80u l=80u
.ends decap_smp
.subckt decap_bias vdd vss
xc vdd vss cap_cmim w=80u l=80u
.ends decap_bias
.subckt decap vdd_drv vdd_ser vdd_clk vdd_smp vdd_bias vss
xdrv vdd_drv vss decap_drv
xser vdd_ser vss decap_ser
xclk vdd_clk vss decap_clk
xsmp vdd_smp vss decap_smp
xbias vdd_bias vss decap_bias
.ends decap
