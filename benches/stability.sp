bleska_holdamp loop gain in the track and hold connections, idle and boosted

.param vcm=0.45

* supply and bias
vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vref y 0 {vcm}
ibias_track ibias_track 0 1u
ibias_hold ibias_hold 0 1u
ibias_boost ibias_boost 0 1u
ibias_step ibias_step 0 1u
ibias_gain ibias_gain 0 1u
vin vin 0 0.24

* track: follower, out loaded by the array, the noise capacitor, and the hold capacitor through the input switch
xtrack y xt drvt ibias_track en vdd vss bleska_holdamp
vzt outt drvt dc 0 ac 1
izt 0 outt dc 0 ac 0
xarrayt outt vss cap_cmim w=36.5u l=36.5u
xnoiset outt vss cap_cmim w=25.8u l=25.8u
xwire_outt outt vss cparasitic c=0.2p
xzerot outt vdd xt vss sg13_lv_nmos w=2u l=0.13u
xholdt xt at cap_cmim w=44.7u l=44.7u
xwire_xt xt vss cparasitic c=0.1p
xswitcht at vdd vins vss sg13_lv_nmos w=20u l=0.13u
xsourcet vins vin vss rppd w=0.5u l=1.92u

* hold: feedback through the flip switch and the hold capacitor, pair balanced by a 1 gohm dc path
xhold y xh drvh ibias_hold en vdd vss bleska_holdamp
vzh outh drvh dc 0 ac 0
izh 0 outh dc 0 ac 0
xarrayh outh vss cap_cmim w=36.5u l=36.5u
xnoiseh outh vss cap_cmim w=25.8u l=25.8u
xwire_outh outh vss cparasitic c=0.1p
xfliph outh ah vss rppd w=0.5u l=9.6u
xholdh ah xh cap_cmim w=44.7u l=44.7u
xwire_xh xh vss cparasitic c=0.1p
rdch outh xh 1g noisy=0

* boosted: the hold connection with ibias raised until the balanced tail equals the peak tail
xboost y xb drvb ibias_boost en vdd vss bleska_holdamp
vzb outb drvb dc 0 ac 0
izb 0 outb dc 0 ac 0
xarrayb outb vss cap_cmim w=36.5u l=36.5u
xnoiseb outb vss cap_cmim w=25.8u l=25.8u
xwire_outb outb vss cparasitic c=0.1p
xflipb outb ab vss rppd w=0.5u l=9.6u
xholdb ab xb cap_cmim w=44.7u l=44.7u
xwire_xb xb vss cparasitic c=0.1p
rdcb outb xb 1g noisy=0

* dc step for the peak tail, output held at 0 V or vdd
xstep y xs outs ibias_step en vdd vss bleska_holdamp
vmeas outs force 0
vforce force 0 0
vstep xs 0 {vcm}

* open loop, inp swept finely around the point where out crosses the span
xgain gin y outg ibias_gain en vdd vss bleska_holdamp
xloadg outg vss cap_cmim w=36.5u l=36.5u
vgin gin 0 {vcm}

.control
set num_threads=1
op
let supply = v(vdd)
set supplyvalue = "$&supply"
let common = v(y)
set commonvalue = "$&common"

* idle and peak tail from the output currents of the dc step
dc vstep 0.15 0.75 0.002
let source = i(vmeas)
set sourceplot = $curplot
alter vforce dc = $supplyvalue
dc vstep 0.15 0.75 0.002
let sink = -i(vmeas)
let total = {$sourceplot}.source + sink
let difference = {$sourceplot}.source - sink
meas dc idle find total when difference=0
let peak = vecmax(total)
let ratio = peak/idle
let boostbias = 1e-6*ratio
set boostvalue = "$&boostbias"
alter ibias_boost dc = $boostvalue
let idle_ua = idle*1e6
let peak_ua = peak*1e6
echo "stability_idle_tail_ua = $&idle_ua"
echo "stability_peak_tail_ua = $&peak_ua"

echo "boost_ibias_ua = $&ratio"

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

* open-loop gain at seven levels of out across the span
let low = $commonvalue - 0.03
let high = $commonvalue + 0.03
set lowvalue = "$&low"
set highvalue = "$&high"
dc vgin $lowvalue $highvalue 50u
meas dc bottom find v(gin) when v(outg)=0.2
meas dc top find v(gin) when v(outg)=0.88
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
set gainplot = $curplot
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
.endc
.end
