bleska_holdamp held-output noise, track and hold connections plus sampled kt/c

* ngspice has no periodic noise analysis, so the held noise is an estimate from .noise:
* the track term is the ota noise on x integrated over all frequencies and sampled when
* the autozero switch opens, the hold term is the ota noise at out during hold. the band
* starts at 10 khz because the autozero cancels slower noise. switches in the track load
* are 0 V sources so that the track term holds ota noise alone, the kt/c terms are separate.

.param vcm=0.45

* supply and bias
vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vref y 0 dc {vcm} ac 0
ibias_track ibias_track 0 1u
ibias_hold ibias_hold 0 1u

* track: follower loaded by the array, the noise capacitor and the hold capacitor
xtrack y xt outt ibias_track en vdd vss bleska_holdamp
vzero outt xt 0
xarrayt outt vss cap_cmim w=36.5u l=36.5u
xholdt xt vss cap_cmim w=44.7u l=44.7u
xnoiset outt vss cap_cmim w=25.8u l=25.8u
xwire_outt outt vss cparasitic c=0.2p

* hold: feedback through the flip switch and the hold capacitor
xhold y xh outh ibias_hold en vdd vss bleska_holdamp
xarrayh outh vss cap_cmim w=36.5u l=36.5u
xnoiseh outh vss cap_cmim w=25.8u l=25.8u
xwire_outh outh vss cparasitic c=0.1p
xfliph outh ah vss rppd w=0.5u l=9.6u
xholdh ah xh cap_cmim w=44.7u l=44.7u
xwire_xh xh vss cparasitic c=0.1p
rdch outh xh 1g noisy=0

* kt/c of the hold and reference capacitors, read from a resistor at the circuit temperature
rsampleh kth 0 1k
xcaph kth 0 cap_cmim w=44.7u l=44.7u
rsampler ktr 0 1k
xcapr ktr 0 cap_cmim w=44.7u l=44.7u

.control
set num_threads=1
noise v(xt) vref dec 20 10k 10g
set trackplot = $curplot
noise v(outh) vref dec 20 10k 10g
set holdplot = $curplot
noise v(kth) vref dec 20 1 100g
set holdcapplot = $curplot
noise v(ktr) vref dec 20 1 100g

* an error sampled on x moves out by (c_hold + c_x)/c_hold in hold
let track_uv = {$trackplot}.onoise_total*1e6*(3.0 + 0.15)/3.0
let hold_uv = {$holdplot}.onoise_total*1e6
let holdcap_uv = {$holdcapplot}.onoise_total*1e6
let reference_uv = onoise_total*1e6
let held_uv = sqrt(track_uv^2 + hold_uv^2 + holdcap_uv^2 + reference_uv^2)
echo "track_uvrms = $&track_uv"
echo "hold_uvrms = $&hold_uv"
echo "holdcap_uvrms = $&holdcap_uv"
echo "reference_uvrms = $&reference_uv"
echo "held_uvrms = $&held_uv"
.endc
.end
