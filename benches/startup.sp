driver start-up from a supply ramp with the H-bridge dead
.include ../channel/channel.sp
.include ../channel/far_end.sp

* supplies and reference current ramp together over 1 us
vvdd_drv vdd_drv 0 pwl(0 0 1u {vdd})
vvdd_pre vdd_pre 0 pwl(0 0 1u {vdd})
vvdd_bias vdd_bias 0 pwl(0 0 1u {vdd})
vvdd_far vdd_far 0 pwl(0 0 1u {vdd})
iiref 0 iref pwl(0 0 1u 50u)
riref iref 0 1meg

* Every pre-driver input stays low until 3 us, as the mux leaves them while its
* clocks are stopped. That turns all four pmos switches off, the dead H-bridge.
* Then the data is level +1.
vdmp dmp_s 0 pwl(0 0 3u 0 3.00005u {vdd})
vdmn dmn_s 0 0
vdlp dlp_s 0 0
vdln dln_s 0 pwl(0 0 3u 0 3.00005u {vdd})
rdmp dmp_s dmp 400
rdmn dmn_s dmn 400
rdlp dlp_s dlp 400
rdln dln_s dln 400
xpmp dmp gp_mp gn_mp vdd_pre 0 predrv
xpmn dmn gp_mn gn_mn vdd_pre 0 predrv
xplp dlp gp_lp gn_lp vdd_pre 0 predrv
xpln dln gp_ln gn_ln vdd_pre 0 predrv

* trims at code 16, their logic powered from the same ramp
rlow low 0 1k
rhigh vdd_pre high 1k

xdrv txp txn gp_mp gn_mp gp_mn gn_mn gp_lp gn_lp gp_ln gn_ln
+ low low low low high low low low low high vbn vbc vdd_drv 0 driver
xbias iref vbn vbc vbs vdd_bias 0 bias
xpadp txp vdd_drv 0 pad_esd
xpadn txn vdd_drv 0 pad_esd
xch txp txn farp farn channel
xfar farp farn vdd_far 0 far_end

.control
set num_threads=1
save v(txp) v(txn) v(vdd_drv)
tran 1n 12u 0 5n
let vcm = (v(txp) + v(txn))/2
let level = v(txp) - v(txn)
meas tran vcm_dead find vcm at=2.9u
meas tran vcm_end find vcm at=12u
meas tran level_end find level at=12u
let level_mv = 1000*level_end
meas tran supply find v(vdd_drv) at=12u
meas tran pad_max max v(txp) from=1u to=12u
let miss = abs(vcm - vcm_end)
meas tran settled when miss=5m cross=last
set dead = "$&vcm_dead"
set common = "$&vcm_end"
set differential = "$&level_end"
set level_text = "$&level_mv"
set peak = "$&pad_max"
let settle_us = (settled - 3u)*1e6
set settle = "$&settle_us"
set vdd_value = "$&supply"

* the operating point of the same inputs, found without the ramp
alter vvdd_drv dc = $vdd_value
alter vvdd_pre dc = $vdd_value
alter vvdd_bias dc = $vdd_value
alter vvdd_far dc = $vdd_value
alter iiref dc = 50u
alter vdmp dc = $vdd_value
alter vdln dc = $vdd_value
op
let op_error = 1000*max(abs(v(txp) - v(txn) - $differential), abs((v(txp) + v(txn))/2 - $common))
set error = "$&op_error"

echo "dead_vcm_v = $dead"
echo "vcm_v = $common"
echo "level_mv = $level_text"
echo "pad_max_v = $peak"
echo "settle_us = $settle"
echo "op_error_mv = $error"
.endc
.end
