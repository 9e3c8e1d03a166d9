cmfb common-mode loop gain with the channel load
.include ../channel/channel.sp
.include ../channel/far_end.sp

.param msb=0 lsb=0

vdd vdd 0 {vdd}

* reference current with its source impedance
iref vdd iref dc 50u
rref vdd iref 2meg
cref iref 0 1p

* data into the pre-drivers, 400 ohm for the mux output
vdmp dmp_s 0 {vdd*msb}
vdmn dmn_s 0 {vdd*(1 - msb)}
vdlp dlp_s 0 {vdd*lsb}
vdln dln_s 0 {vdd*(1 - lsb)}
rdmp dmp_s dmp 400
rdmn dmn_s dmn 400
rdlp dlp_s dlp 400
rdln dln_s dln 400
xpmp dmp gp_mp gn_mp vdd 0 predrv
xpmn dmn gp_mn gn_mn vdd 0 predrv
xplp dlp gp_lp gn_lp vdd 0 predrv
xpln dln gp_ln gn_ln vdd 0 predrv

* trims at code 16 through 1 kohm of logic cell
vlow low_s 0 0
vhigh high_s 0 {vdd}
rlow low_s low 1k
rhigh high_s high 1k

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
set vcm_min = 1000
set vcm_max = -1000
set crossed = 1
set regulated = 1

* every level, worst case kept
foreach msb_bit 0 1
  foreach lsb_bit 0 1
    alterparam msb = $msb_bit
    alterparam lsb = $lsb_bit
    reset

    op
    let common = (v(txp) + v(txn))/2
    echo "level msb $msb_bit lsb $lsb_bit: pad common mode $&common V"
    if common < $vcm_min
      set vcm_min = "$&common"
    end
    if common > $vcm_max
      set vcm_max = "$&common"
    end

    ac dec 40 1k 2g
    set ref_plot = $curplot
    let ref_cm = v(xdrv.vcm)
    let ref_ref = v(xdrv.vref)
    let ref_gate = v(xdrv.pgate)
    let track = ref_cm/ref_ref
    let loop = track/(1 - track)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)

    * A loop whose gain never reaches 1 has no crossover, and its margin is not
    * printed, so the margin row then has no value and fails.
    let loop_peak = vecmax(loop_db)
    if loop_peak > 0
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
    else
      echo "level msb $msb_bit lsb $lsb_bit: loop gain stays below 1, no crossover"
      set crossed = 0
    end

    alter iinj_ref acmag = 0
    alter iinj_tap acmag = 1u
    ac dec 40 1k 2g
    let plant = {$ref_plot}.ref_cm/{$ref_plot}.ref_gate
    let amplifier = ({$ref_plot}.ref_gate*v(xdrv.vref) - v(xdrv.pgate)*{$ref_plot}.ref_ref)/({$ref_plot}.ref_cm*v(xdrv.vref) - v(xdrv.vcm)*{$ref_plot}.ref_ref)

    * a loop with positive feedback at dc has no loop gain to print
    let dc_loop = real(-plant[0]*amplifier[0])
    if dc_loop > 0
      let gain_db = db(dc_loop)
      echo "level msb $msb_bit lsb $lsb_bit: dc loop gain $&gain_db dB"
      if gain_db < $gain_min
        set gain_min = "$&gain_db"
      end
    else
      echo "level msb $msb_bit lsb $lsb_bit: positive feedback at dc"
      set regulated = 0
    end
  end
end

if $crossed > 0
  echo "phase_margin_deg = $pm_min"
  echo "unity_gain_mhz = $unity_max"
end
if $regulated > 0
  echo "dc_loop_gain_db = $gain_min"
end
echo "vcm_min_v = $vcm_min"
echo "vcm_max_v = $vcm_max"
.endc
.end
