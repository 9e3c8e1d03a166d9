driver static levels over the four symbols
.include ../channel/channel.sp
.include ../channel/far_end.sp

vdrv vdd 0 {vdd}
vbias vdd_bias 0 {vdd}

* reference current with its source impedance
iref vdd_bias iref dc 50u
rref vdd_bias iref 2meg
cref iref 0 1p

* symbol index 0 to 3 for levels -3, -1, +1, +3
vsym sym 0 0
bmsb msb 0 v = v(sym) > 1.5 ? 1 : 0
blsb lsb 0 v = (v(sym) > 0.5 && v(sym) < 1.5) || v(sym) > 2.5 ? 1 : 0

* switch gates, low on the leg that drives its pad high
bgpmp gpmp_s 0 v = {vdd}*(1 - v(msb))
bgnmp gnmp_s 0 v = {vdd}*(1 - v(msb))
bgpmn gpmn_s 0 v = {vdd}*v(msb)
bgnmn gnmn_s 0 v = {vdd}*v(msb)
bgplp gplp_s 0 v = {vdd}*(1 - v(lsb))
bgnlp gnlp_s 0 v = {vdd}*(1 - v(lsb))
bgpln gpln_s 0 v = {vdd}*v(lsb)
bgnln gnln_s 0 v = {vdd}*v(lsb)
rgpmp gpmp_s gp_mp 10
rgnmp gnmp_s gn_mp 10
rgpmn gpmn_s gp_mn 10
rgnmn gnmn_s gn_mn 10
rgplp gplp_s gp_lp 10
rgnlp gnlp_s gn_lp 10
rgpln gpln_s gp_ln 10
rgnln gnln_s gn_ln 10

* trims at code 16
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0

xdrv txp txn gp_mp gn_mp gp_mn gn_mn gp_lp gn_lp gp_ln gn_ln
+ trim0 trim0 trim0 trim0 trim1 trim0 trim0 trim0 trim0 trim1 vbn vbc vdd 0 driver
xbias iref vbn vbc vbs vdd_bias 0 bias
xpadp txp vdd 0 pad_esd
xpadn txn vdd 0 pad_esd
xch txp txn farp farn channel
xfar farp farn vdd 0 far_end

.control
set num_threads=1
save v(txp) v(txn) i(vdrv) i(vbias) v(vdd)
save @n.xdrv.xsrcp_l.nsg13_lv_pmos[vds] @n.xdrv.xsrcp_l.nsg13_lv_pmos[vdss]
save @n.xdrv.xsrcp_ma.nsg13_lv_pmos[vds] @n.xdrv.xsrcp_ma.nsg13_lv_pmos[vdss]
save @n.xdrv.xsrcp_mb.nsg13_lv_pmos[vds] @n.xdrv.xsrcp_mb.nsg13_lv_pmos[vdss]
dc vsym 0 3 1

* levels and common mode
let vcm = (v(txp) + v(txn))/2
let level = v(txp) - v(txn)
let vcm_min_v = vecmin(vcm)
let vcm_max_v = vecmax(vcm)
let level_m3_mv = 1000*level[0]
let level_m1_mv = 1000*level[1]
let level_p1_mv = 1000*level[2]
let level_p3_mv = 1000*level[3]

* pmos source margin at level +3
let margin_lsb = @n.xdrv.xsrcp_l.nsg13_lv_pmos[vds] - @n.xdrv.xsrcp_l.nsg13_lv_pmos[vdss]
let margin_msba = @n.xdrv.xsrcp_ma.nsg13_lv_pmos[vds] - @n.xdrv.xsrcp_ma.nsg13_lv_pmos[vdss]
let margin_msbb = @n.xdrv.xsrcp_mb.nsg13_lv_pmos[vds] - @n.xdrv.xsrcp_mb.nsg13_lv_pmos[vdss]
let pmos_margin_mv = 1000*min(margin_lsb[3], min(margin_msba[3], margin_msbb[3]))

* level mismatch before trim
let step_low = level[1] - level[0]
let step_mid = level[2] - level[1]
let step_high = level[3] - level[2]
let rlm_untrimmed = 3*min(step_low, min(step_mid, step_high))/(level[3] - level[0])

* supply, mean over the four levels
let driver_power_mw = -1000*mean(v(vdd)*i(vdrv))
let bias_power_mw = -1000*mean(v(vdd)*i(vbias))

print vcm_min_v vcm_max_v
print level_m3_mv level_m1_mv level_p1_mv level_p3_mv
print pmos_margin_mv rlm_untrimmed
print driver_power_mw bias_power_mw
.endc
.end
