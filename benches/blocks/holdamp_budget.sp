bleska_holdamp node voltages at the span ends and at the boosted peak, for the voltage budget

vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
iref 0 iref 1u
xbias iref en ibias vcm vdd vss bleska_bias

* open loop, inp on vcm, inn set so that out sits at a span end
xamp vcm inn out ibias vcm en vdd vss bleska_holdamp
xload out vss cap_cmim w=36.5u l=36.5u
vinn inn vcm 0

* boosted, out at mid-span and inn 0.3 V off, so one input device carries the whole tail
xpeak vcm innp outp ibias vcm en vdd vss bleska_holdamp
vpeak innp vcm 0.3
vforce outp 0 0.54

.control
set num_threads=1
op
let common = v(vcm)
echo "vcm = $&common"
dc vinn -5m 5m 2u
meas dc at_low find v(inn) when v(out)=0.24
meas dc at_high find v(inn) when v(out)=0.84
let lowoffset = at_low - v(vcm)[0]
let highoffset = at_high - v(vcm)[0]
set lowvalue = "$&lowoffset"
set highvalue = "$&highoffset"

alter vinn dc = $lowvalue
op
echo "out at 0.24 V"
print v(out) v(xamp.tail) v(xamp.left) v(xamp.leftlow) v(xamp.sinkn) v(xamp.srcp) v(xamp.vbn) v(xamp.vbp) v(xamp.pgate) v(xamp.pdlow)

alter vinn dc = $highvalue
op
echo "out at 0.84 V"
print v(out) v(xamp.tail) v(xamp.left) v(xamp.leftlow) v(xamp.sinkn) v(xamp.srcp) v(xamp.vbn) v(xamp.vbp) v(xamp.pgate) v(xamp.pdlow)

echo "peak, inp device carries the tail"
print v(xpeak.tail) v(xpeak.diodea) v(xpeak.diodec) v(xpeak.left) v(xpeak.right) v(xpeak.sinkn) v(xpeak.srcp) v(xpeak.vbn) v(xpeak.pgate)
alter vpeak dc = -0.3
op
echo "peak, inn device carries the tail"
print v(xpeak.tail) v(xpeak.diodea) v(xpeak.diodec) v(xpeak.left) v(xpeak.right) v(xpeak.sinkn) v(xpeak.srcp) v(xpeak.vbn) v(xpeak.pgate)
.endc
.end
