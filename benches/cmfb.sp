cmfb common-mode loop gain with the channel load
.include ../channel/channel.sp
.include ../channel/far_end.sp

.param msb=0 lsb=0

vdd vdd 0 {vdd}

* reference current with its source impedance
iref vdd iref dc 50u
rref vdd iref 2meg
cref iref 0 1p

* switch gates through 10 ohm, low on the leg that drives its pad high
vgpmp gpmp_s 0 {vdd*(1 - msb)}
vgnmp gnmp_s 0 {vdd*(1 - msb)}
vgpmn gpmn_s 0 {vdd*msb}
vgnmn gnmn_s 0 {vdd*msb}
vgplp gplp_s 0 {vdd*(1 - lsb)}
vgnlp gnlp_s 0 {vdd*(1 - lsb)}
vgpln gpln_s 0 {vdd*lsb}
vgnln gnln_s 0 {vdd*lsb}
rgpmp gpmp_s gp_mp 10
rgnmp gnmp_s gn_mp 10
rgpmn gpmn_s gp_mn 10
rgnmn gnmn_s gn_mn 10
rgplp gplp_s gp_lp 10
rgnlp gnlp_s gn_lp 10
rgpln gpln_s gp_ln 10
rgnln gnln_s gn_ln 10

* trims at code 16
vlow low 0 0
vhigh high 0 {vdd}

xdrv txp txn gp_mp gn_mp gp_mn gn_mn gp_lp gn_lp gp_ln gn_ln
+ low low low low high low low low low high vbn vbc vdd 0 driver
xbias iref vbn vbc vbs vdd 0 bias
xpadp txp vdd 0 pad_esd
xpadn txn vdd 0 pad_esd
xch txp txn farp farn channel
xfar farp farn vdd 0 far_end

* The loop is left closed and ac currents are injected, so nothing is loaded.
* Run 1 drives the reference node. Crossover and phase margin come from
* L = H/(1 - H) with H = v(vcm)/v(vref), which holds while the amplifier's
* common-mode gain is small beside its loop gain. The dc loop gain comes from
* run 2, a current into the centre tap: the two runs give the amplifier gain
* from the tap to pgate and the plant from pgate back to the tap.
iinj_ref 0 xdrv.vref dc 0 ac 1u
iinj_tap 0 xdrv.vcm dc 0 ac 0

.control
set num_threads=1
set pm_min = 1000
set unity_max = 0
set gain_min = 1000

* every level, worst case kept
foreach msb_bit 0 1
  foreach lsb_bit 0 1
    alterparam msb = $msb_bit
    alterparam lsb = $lsb_bit
    reset

    ac dec 40 1k 2g
    set ref_plot = $curplot
    let ref_cm = v(xdrv.vcm)
    let ref_ref = v(xdrv.vref)
    let ref_gate = v(xdrv.pgate)
    let track = ref_cm/ref_ref
    let loop = track/(1 - track)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac unity_hz when loop_db=0 fall=1
    meas ac phase_at_unity find loop_deg at=unity_hz
    let unity_mhz = unity_hz/1e6
    let margin_deg = 180 + phase_at_unity
    echo "level msb $msb_bit lsb $lsb_bit: unity $&unity_mhz MHz, margin $&margin_deg deg"
    if margin_deg < $pm_min
      set pm_min = "$&margin_deg"
    end
    if unity_mhz > $unity_max
      set unity_max = "$&unity_mhz"
    end

    alter iinj_ref acmag = 0
    alter iinj_tap acmag = 1u
    ac dec 40 1k 2g
    let plant = {$ref_plot}.ref_cm/{$ref_plot}.ref_gate
    let amplifier = ({$ref_plot}.ref_gate*v(xdrv.vref) - v(xdrv.pgate)*{$ref_plot}.ref_ref)/({$ref_plot}.ref_cm*v(xdrv.vref) - v(xdrv.vcm)*{$ref_plot}.ref_ref)
    let gain_db = db(-plant[0]*amplifier[0])
    echo "level msb $msb_bit lsb $lsb_bit: dc loop gain $&gain_db dB"
    if gain_db < $gain_min
      set gain_min = "$&gain_db"
    end
  end
end

echo "phase_margin_deg = $pm_min"
echo "unity_gain_mhz = $unity_max"
echo "dc_loop_gain_db = $gain_min"
.endc
.end
