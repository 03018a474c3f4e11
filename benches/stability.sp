bleska_holdamp loop gain in the track and hold connections, idle and boosted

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

* hold: phi2 high, phi1 and phi1e low, the array on out
* x and y float on their capacitors, so 1 gohm paths give them an operating point.
* Nodes behind the open switches leak almost nothing at -40 C, and the
* operating point then fails and falls back to a transient too short for the
* 1 gohm paths, so every node also gets a 1 tohm shunt.
.option rshunt=1e12
xhold yh xh drvh ibiash vcmh en vdd vss bleska_holdamp
vzh outh drvh dc 0 ac 0
izh 0 outh dc 0 ac 0
xcaph ah xh yh outh vcmh vss vdd vss vdd vdd vss vdd vss bleska_holdcap
xswitchh vinh ah vss vdd vdd vss bleska_switch
rsourceh vin vinh 1k
xarrayh outh vss cap_cmim w=36.5u l=36.5u
rdcxh outh xh 1g noisy=0
rdcyh vcmh yh 1g noisy=0

* boosted: the hold connection with ibias raised until the balanced tail equals the peak tail
xboost yb xb drvb ibiasb vcmb en vdd vss bleska_holdamp
vzb outb drvb dc 0 ac 0
izb 0 outb dc 0 ac 0
xcapb ab xb yb outb vcmb vss vdd vss vdd vdd vss vdd vss bleska_holdcap
xswitchb vinb ab vss vdd vdd vss bleska_switch
rsourceb vin vinb 1k
xarrayb outb vss cap_cmim w=36.5u l=36.5u
rdcxb outb xb 1g noisy=0
rdcyb vcmb yb 1g noisy=0

* dc step for the peak tail: x swept about vcm, out held at 0 V or vdd
xstep vcms xs outs ibiass vcms en vdd vss bleska_holdamp
vmeas outs force 0
vforce force 0 0
vstep xs vcms 0

* open loop, inp swept finely about vcm until out crosses the span
xgain gin vcmg outg ibiasg vcmg en vdd vss bleska_holdamp
xloadg outg vss cap_cmim w=36.5u l=36.5u
vgin gin vcmg 0

.control
set num_threads=1

* idle and peak tail from the output currents of the dc step
dc vstep -0.3 0.3 0.002
let source = i(vmeas)
let supply = v(vdd)[0]
set supplyvalue = "$&supply"
let common = v(vcms)[0]
echo "vcm_v = $&common"
set sourceplot = $curplot
alter vforce dc = $supplyvalue
dc vstep -0.3 0.3 0.002
let sink = -i(vmeas)
let total = {$sourceplot}.source + sink
let difference = {$sourceplot}.source - sink
meas dc idle find total when difference=0
let peak = vecmax(total)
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

* boosted ibias
* The bias block's copy does not scale exactly with iref, so one correction
* brings the boosted ibias to the tail ratio times the idle ibias.
let reference = $ratiovalue*1e-6
set referencevalue = "$&reference"
alter irefb dc = $referencevalue
op
let reference = $ratiovalue*1e-6*$targetvalue/i(vibiasb)
set referencevalue = "$&reference"
alter irefb dc = $referencevalue
op
let boost_ibias = i(vibiasb)*1e6
let boost_ratio = i(vibiasb)/$targetvalue*$ratiovalue
echo "boost_ibias_ua = $&boost_ibias"
echo "boost_ibias_ratio = $&boost_ratio"
echo "stability_tail_ratio = $ratiovalue"

* tian probe on all three loops at once, voltage then current injection
alter vzh ac = 1
alter vzb ac = 1
ac dec 30 1 1g
let vt = v(outt)
let it = i(vzt)
let vh = v(outh)
let ih = i(vzh)
let vb = v(outb)
let ib = i(vzb)
set voltageplot = $curplot
alter vzt ac = 0
alter vzh ac = 0
alter vzb ac = 0
alter izt ac = 1
alter izh ac = 1
alter izb ac = 1
ac dec 30 1 1g
let looptrack = -1/(1 - 1/(2*({$voltageplot}.it*v(outt) - {$voltageplot}.vt*i(vzt)) + {$voltageplot}.vt + i(vzt)))
let loophold = -1/(1 - 1/(2*({$voltageplot}.ih*v(outh) - {$voltageplot}.vh*i(vzh)) + {$voltageplot}.vh + i(vzh)))
let loopboost = -1/(1 - 1/(2*({$voltageplot}.ib*v(outb) - {$voltageplot}.vb*i(vzb)) + {$voltageplot}.vb + i(vzb)))

* crossover and margin of each loop
let magtrack = db(looptrack)
let maghold = db(loophold)
let magboost = db(loopboost)
let phasetrack = 180 + cph(looptrack)*180/pi
let phasehold = 180 + cph(loophold)*180/pi
let phaseboost = 180 + cph(loopboost)*180/pi
meas ac fc_track when magtrack=0 fall=1
meas ac fc_hold when maghold=0 fall=1
meas ac fc_boost when magboost=0 fall=1
meas ac pm_track find phasetrack at=fc_track
meas ac pm_hold find phasehold at=fc_hold
meas ac pm_boost find phaseboost at=fc_boost
let gain_track = magtrack[0]
let gain_hold = maghold[0]
let pm_idle = pm_track
if pm_hold < pm_track
  let pm_idle = pm_hold
end
let fc_track_mhz = fc_track/1e6
let fc_hold_mhz = fc_hold/1e6
let fc_boost_mhz = fc_boost/1e6
echo "pm_idle_deg = $&pm_idle"
echo "pm_boosted_deg = $&pm_boost"
echo "pm_track_deg = $&pm_track"
echo "pm_hold_deg = $&pm_hold"
echo "fc_track_mhz = $&fc_track_mhz"
echo "fc_hold_mhz = $&fc_hold_mhz"
echo "fc_boosted_mhz = $&fc_boost_mhz"
echo "loop_dc_track_db = $&gain_track"
echo "loop_dc_hold_db = $&gain_hold"
.endc
.end
