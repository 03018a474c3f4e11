bleska_holdamp loop gain in the track and hold connections, idle and boosted, array open and connected

* supply and input
vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vin vin 0 0.24

* a bias block for each amplifier, ibias read through a 0 V source
ireft 0 ireft 1u
xbiast ireft en ibiast_block vcmt vdd vss bleska_bias
vibiast ibiast ibiast_block 0
irefh 0 irefh 1u
xbiash irefh en ibiash_block vcmh vdd vss bleska_bias
vibiash ibiash ibiash_block 0
irefb 0 irefb 1u
xbiasb irefb en ibiasb_block vcmb vdd vss bleska_bias
vibiasb ibiasb ibiasb_block 0
irefo 0 irefo 1u
xbiaso irefo en ibiaso_block vcmo vdd vss bleska_bias
vibiaso ibiaso ibiaso_block 0
irefp 0 irefp 1u
xbiasp irefp en ibiasp_block vcmp vdd vss bleska_bias
vibiasp ibiasp ibiasp_block 0
irefs 0 irefs 1u
xbiass irefs en ibiass_block vcms vdd vss bleska_bias
vibiass ibiass ibiass_block 0
irefg 0 irefg 1u
xbiasg irefg en ibiasg vcmg vdd vss bleska_bias

* track: phi1 and phi1e high, phi2 low, the track capacitor in place of the array
* Without clocks the input switch's gate rests near vdd, not at vin + vdd, so
* plate a sees somewhat more resistance than in operation.
xtrack yt xt drvt ibiast vcmt en vdd vss bleska_holdamp
vzt outt drvt dc 0 ac 1
izt 0 outt dc 0 ac 0
xcapt at xt yt outt vcmt vdd vss vdd vss vss vdd vdd vss bleska_holdcap
xswitcht vint at vdd vss vdd vss bleska_switch
rsourcet vin vint 1k

* hold: phi2 high, phi1 and phi1e low, the array connected through its switch
* The pass devices are the bench fixture's array switch.
* x and y float on their capacitors, so 1e15 h inductors give them an
* operating point and leave the loop open from 1 hz up. Their resonance with
* the capacitors must stay below 1 hz, and 1e9 h put it at 3 hz, where the
* boosted crossover was then read. With resistive 1 gohm
* paths a regulated output stack left the boosted operating point unsolved at
* slow_cold, and the transient that ngspice then falls back on is too short
* for those paths. Nodes behind the open switches leak almost nothing at
* -40 C, so every node also gets a 100 gohm shunt.
.option rshunt=1e11
xhold yh xh drvh ibiash vcmh en vdd vss bleska_holdamp
vzh outh drvh dc 0 ac 0
izh 0 outh dc 0 ac 0
xcaph ah xh yh outh vcmh vss vdd vss vdd vdd vss vdd vss bleska_holdcap
xswitchh vinh ah vss vdd vdd vss bleska_switch
rsourceh vin vinh 1k
xpassnh outh vdd plateh vss sg13_lv_nmos w=4u l=0.13u ng=1
xpassph outh vss plateh vdd sg13_lv_pmos w=16u l=0.26u ng=2
xarrayh plateh vss cap_cmim w=36.5u l=36.5u
ldcxh outh xh 1e15
ldcyh vcmh yh 1e15

* hold with the array switch open, as in the first 60 ns of each hold
xholdo yo xo drvo ibiaso vcmo en vdd vss bleska_holdamp
vzo outo drvo dc 0 ac 0
izo 0 outo dc 0 ac 0
xcapo ao xo yo outo vcmo vss vdd vss vdd vdd vss vdd vss bleska_holdcap
xswitcho vino ao vss vdd vdd vss bleska_switch
rsourceo vin vino 1k
xpassno outo vss plateo vss sg13_lv_nmos w=4u l=0.13u ng=1
xpasspo outo vdd plateo vdd sg13_lv_pmos w=16u l=0.26u ng=2
xarrayo plateo vss cap_cmim w=36.5u l=36.5u
ldcxo outo xo 1e15
ldcyo vcmo yo 1e15

* boosted: both hold connections with ibias raised until the balanced tail equals the peak tail
xboost yb xb drvb ibiasb vcmb en vdd vss bleska_holdamp
vzb outb drvb dc 0 ac 0
izb 0 outb dc 0 ac 0
xcapb ab xb yb outb vcmb vss vdd vss vdd vdd vss vdd vss bleska_holdcap
xswitchb vinb ab vss vdd vdd vss bleska_switch
rsourceb vin vinb 1k
xpassnb outb vdd plateb vss sg13_lv_nmos w=4u l=0.13u ng=1
xpasspb outb vss plateb vdd sg13_lv_pmos w=16u l=0.26u ng=2
xarrayb plateb vss cap_cmim w=36.5u l=36.5u
ldcxb outb xb 1e15
ldcyb vcmb yb 1e15

xboostp yp xp drvp ibiasp vcmp en vdd vss bleska_holdamp
vzp outp drvp dc 0 ac 0
izp 0 outp dc 0 ac 0
xcapp ap xp yp outp vcmp vss vdd vss vdd vdd vss vdd vss bleska_holdcap
xswitchp vinp ap vss vdd vdd vss bleska_switch
rsourcep vin vinp 1k
xpassnp outp vss platep vss sg13_lv_nmos w=4u l=0.13u ng=1
xpasspp outp vdd platep vdd sg13_lv_pmos w=16u l=0.26u ng=2
xarrayp platep vss cap_cmim w=36.5u l=36.5u
ldcxp outp xp 1e15
ldcyp vcmp yp 1e15

* dc step for the peak tail: x swept about vcm, out held at 0 V or vdd
xstep vcms xs outs ibiass vcms en vdd vss bleska_holdamp
vmeas outs force 0
vforce force 0 0
vstep xs vcms 0

* open loop, inp swept finely about vcm until out crosses the span
xgain gin vcmg outg ibiasg vcmg en vdd vss bleska_holdamp
xloadg outg vss cap_cmim w=36.5u l=36.5u
vgin gin vcmg 0

* saturation voltage probes
* Each copies one output-stack device of the core, size for size, and takes
* its terminal voltages from the open-loop amplifier, because the extracted
* core numbers its devices and so cannot be asked for them by name.
xprobesinkn probedsinkn probegsinkn probessinkn vss sg13_lv_nmos w=10u l=2u ng=2
xprobecasn probedcasn probegcasn probescasn vss sg13_lv_nmos w=20u l=0.5u ng=4
xprobesrcp probedsrcp probegsrcp probessrcp vdd sg13_lv_pmos w=20u l=1u ng=4
xprobecasp probedcasp probegcasp probescasp vdd sg13_lv_pmos w=40u l=0.5u ng=8
vprobedsinkn probedsinkn 0 0
vprobegsinkn probegsinkn 0 0
vprobessinkn probessinkn 0 0
vprobedcasn probedcasn 0 0
vprobegcasn probegcasn 0 0
vprobescasn probescasn 0 0
vprobedsrcp probedsrcp 0 0
vprobegsrcp probegsrcp 0 0
vprobessrcp probessrcp 0 0
vprobedcasp probedcasp 0 0
vprobegcasp probegcasp 0 0
vprobescasp probescasp 0 0

.control
set num_threads=1

* idle and peak tail from the output currents of the dc step
* Each sweep starts at the balanced input and runs outwards, because with a
* regulated output stack the operating point with the pair fully steered and
* out on a rail does not converge from scratch.
dc vstep 0 -0.3 -0.002
let current = i(vmeas)
let supply = v(vdd)[0]
set supplyvalue = "$&supply"
let common = v(vcms)[0]
echo "vcm_v = $&common"
set sourcelow = $curplot
dc vstep 0 0.3 0.002
let current = i(vmeas)
set sourcehigh = $curplot
alter vforce dc = $supplyvalue
dc vstep 0 -0.3 -0.002
let current = i(vmeas)
set sinklow = $curplot
dc vstep 0 0.3 0.002
let total_high = {$sourcehigh}.current - i(vmeas)
let difference_high = {$sourcehigh}.current + i(vmeas)
let total_low = {$sourcelow}.current - {$sinklow}.current
let difference_low = {$sourcelow}.current + {$sinklow}.current
let last = length(total_low) - 1
let idle = 0
let found = 0
foreach half low high
  let index = 0
  while index < last
    let here = difference_{$half}[index]
    let next = difference_{$half}[index + 1]
    if found = 0 and here*next <= 0 and here <> next
      let idle = total_{$half}[index] + (total_{$half}[index + 1] - total_{$half}[index])*here/(here - next)
      let found = 1
    end
    let index = index + 1
  end
end
if found = 0
  echo "error: the output currents never balance over the dc step"
  quit 1
end
let peak = vecmax(total_low)
if vecmax(total_high) > peak
  let peak = vecmax(total_high)
end
let ratio = peak/idle
let idle_ua = idle*1e6
let peak_ua = peak*1e6
echo "stability_idle_tail_ua = $&idle_ua"
echo "stability_peak_tail_ua = $&peak_ua"
let ibias_ua = i(vibiass)[0]*1e6
echo "stability_ibias_ua = $&ibias_ua"
let target = ratio*i(vibiass)[0]
set ratiovalue = "$&ratio"
set targetvalue = "$&target"

* open-loop gain at seven levels of out across the span
dc vgin -0.03 0.03 50u
meas dc bottom when v(outg)=0.2
meas dc top when v(outg)=0.88
let margin = (top - bottom)*0.2
let low = bottom - margin
let high = top + margin
let step = (high - low)/1500
set lowvalue = "$&low"
set highvalue = "$&high"
set stepvalue = "$&step"
dc vgin $lowvalue $highvalue $stepvalue
if vecmin(v(outg)) > 0.24 or vecmax(v(outg)) < 0.84
  echo "error: the fine sweep does not take out across the span"
  quit 1
end
let slope = deriv(v(outg))
let gain_min = 1000
let gain_min_at = 0
foreach millivolts 240 340 440 540 640 740 840
  let level = $millivolts/1000
  set levelvalue = "$&level"
  let point = 0
  meas dc point find slope when v(outg)=$levelvalue
  if point <= 0
    echo "error: no slope found at $millivolts mV"
    quit 1
  end
  let gain = db(point)
  echo "gain_db_$millivolts = $&gain"
  if gain < gain_min
    let gain_min = gain
    let gain_min_at = level
  end
end
echo "gain_min_db = $&gain_min"
echo "gain_min_at_v = $&gain_min_at"

* output stacks at both span ends
meas dc input_low find v(gin) when v(outg)=0.24
meas dc input_high find v(gin) when v(outg)=0.84
let level = input_low - v(vcmg)[0]
set lowinput = "$&level"
let level = input_high - v(vcmg)[0]
set highinput = "$&level"
set end = low
set target = 0.24
foreach levelvalue $lowinput $highinput
  alter vgin dc = $levelvalue
  op
  let out_v = v(outg)
  if abs(out_v - $target) > 0.005
    echo "error: out rests at $&out_v V, not at the $end end"
    quit 1
  end
  let terminals = vector(12)
  let terminals[0] = v(xgain.sinkn)
  let terminals[1] = v(xgain.left)
  let terminals[2] = v(xgain.foots)
  let terminals[3] = v(outg)
  let terminals[4] = v(xgain.vbn)
  let terminals[5] = v(xgain.sinkn)
  let terminals[6] = v(xgain.srcp)
  let terminals[7] = v(xgain.pgate)
  let terminals[8] = v(vdd)
  let terminals[9] = v(outg)
  let terminals[10] = v(xgain.vbp)
  let terminals[11] = v(xgain.srcp)
  set position = 0
  foreach device sinkn casn srcp casp
    foreach terminal d g s
      let value = terminals[$position]
      set voltage = "$&value"
      alter vprobe{$terminal}{$device} dc = $voltage
      let next = $position + 1
      set position = "$&next"
    end
  end
  op
  foreach device sinkn casn srcp casp
    let vds_mv = abs(v(probed{$device}) - v(probes{$device}))*1000
    echo "vds_{$device}_{$end}_mv = $&vds_mv"
  end
  foreach device sinkn casn
    let vdsat_mv = abs(@n.xprobe{$device}.nsg13_lv_nmos[vdss])*1000
    echo "vdsat_{$device}_{$end}_mv = $&vdsat_mv"
  end
  foreach device srcp casp
    let vdsat_mv = abs(@n.xprobe{$device}.nsg13_lv_pmos[vdss])*1000
    echo "vdsat_{$device}_{$end}_mv = $&vdsat_mv"
  end
  set end = high
  set target = 0.84
end

* boosted ibias
* The bias block's copy does not scale exactly with iref, so one correction
* brings the boosted ibias to the tail ratio times the idle ibias.
let reference = $ratiovalue*1e-6
set referencevalue = "$&reference"
alter irefb dc = $referencevalue
alter irefp dc = $referencevalue
op
let reference = $ratiovalue*1e-6*$targetvalue/i(vibiasb)
set referencevalue = "$&reference"
alter irefb dc = $referencevalue
alter irefp dc = $referencevalue
op
let boost_ibias = i(vibiasb)*1e6
let boost_ratio = i(vibiasb)/$targetvalue*$ratiovalue
echo "boost_ibias_ua = $&boost_ibias"
echo "boost_ibias_ratio = $&boost_ratio"
echo "stability_tail_ratio = $ratiovalue"

* tian probe on all five loops at once, voltage then current injection
alter vzh ac = 1
alter vzo ac = 1
alter vzb ac = 1
alter vzp ac = 1
ac dec 30 1 1g
let vt = v(outt)
let it = i(vzt)
let vh = v(outh)
let ih = i(vzh)
let vo = v(outo)
let io = i(vzo)
let vb = v(outb)
let ib = i(vzb)
let vp = v(outp)
let ip = i(vzp)
set voltageplot = $curplot
alter vzt ac = 0
alter vzh ac = 0
alter vzo ac = 0
alter vzb ac = 0
alter vzp ac = 0
alter izt ac = 1
alter izh ac = 1
alter izo ac = 1
alter izb ac = 1
alter izp ac = 1
ac dec 30 1 1g
let looptrack = -1/(1 - 1/(2*({$voltageplot}.it*v(outt) - {$voltageplot}.vt*i(vzt)) + {$voltageplot}.vt + i(vzt)))
let loophold = -1/(1 - 1/(2*({$voltageplot}.ih*v(outh) - {$voltageplot}.vh*i(vzh)) + {$voltageplot}.vh + i(vzh)))
let loopopen = -1/(1 - 1/(2*({$voltageplot}.io*v(outo) - {$voltageplot}.vo*i(vzo)) + {$voltageplot}.vo + i(vzo)))
let loopboost = -1/(1 - 1/(2*({$voltageplot}.ib*v(outb) - {$voltageplot}.vb*i(vzb)) + {$voltageplot}.vb + i(vzb)))
let loopboostopen = -1/(1 - 1/(2*({$voltageplot}.ip*v(outp) - {$voltageplot}.vp*i(vzp)) + {$voltageplot}.vp + i(vzp)))

* crossover and margin of each loop
let magtrack = db(looptrack)
let maghold = db(loophold)
let magopen = db(loopopen)
let magboost = db(loopboost)
let magboostopen = db(loopboostopen)
let phasetrack = 180 + cph(looptrack)*180/pi
let phasehold = 180 + cph(loophold)*180/pi
let phaseopen = 180 + cph(loopopen)*180/pi
let phaseboost = 180 + cph(loopboost)*180/pi
let phaseboostopen = 180 + cph(loopboostopen)*180/pi
meas ac fc_track when magtrack=0 fall=1
meas ac fc_hold when maghold=0 fall=1
meas ac fc_open when magopen=0 fall=1
meas ac fc_boost when magboost=0 fall=1
meas ac fc_boostopen when magboostopen=0 fall=1
meas ac pm_track find phasetrack at=fc_track
meas ac pm_hold find phasehold at=fc_hold
meas ac pm_open find phaseopen at=fc_open
meas ac pm_boost find phaseboost at=fc_boost
meas ac pm_boostopen find phaseboostopen at=fc_boostopen
let gain_track = magtrack[0]
let gain_hold = maghold[0]
let pm_idle = pm_track
if pm_hold < pm_idle
  let pm_idle = pm_hold
end
if pm_open < pm_idle
  let pm_idle = pm_open
end
let pm_boosted = pm_boost
if pm_boostopen < pm_boosted
  let pm_boosted = pm_boostopen
end
let fc_track_mhz = fc_track/1e6
let fc_hold_mhz = fc_hold/1e6
let fc_open_mhz = fc_open/1e6
let fc_boost_mhz = fc_boost/1e6
let fc_boostopen_mhz = fc_boostopen/1e6
echo "pm_idle_deg = $&pm_idle"
echo "pm_boosted_deg = $&pm_boosted"
echo "pm_track_deg = $&pm_track"
echo "pm_hold_deg = $&pm_hold"
echo "pm_hold_open_deg = $&pm_open"
echo "pm_boosted_array_deg = $&pm_boost"
echo "pm_boosted_open_deg = $&pm_boostopen"
echo "fc_track_mhz = $&fc_track_mhz"
echo "fc_hold_mhz = $&fc_hold_mhz"
echo "fc_hold_open_mhz = $&fc_open_mhz"
echo "fc_boosted_mhz = $&fc_boost_mhz"
echo "fc_boosted_open_mhz = $&fc_boostopen_mhz"
echo "loop_dc_track_db = $&gain_track"
echo "loop_dc_hold_db = $&gain_hold"
.endc
.end
