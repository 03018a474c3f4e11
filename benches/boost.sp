bleska_holdamp tail boost, dc sweeps and full-scale kick

.param vcm=0.45

* supply and bias
vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
ibias ibias 0 1u

* amplifier, output current through vmeas
xamp y x outpin ibias en vdd vss bleska_holdamp
vmeas outpin out 0
vref y 0 {vcm}

* hold connection
xload out vss cap_cmim w=36.5u l=36.5u
xnoisecap out vss cap_cmim w=25.8u l=25.8u
xflip out plate vss rppd w=0.5u l=9.6u
vkick far plate pwl(0 0 0.5u 0 0.501u -0.39 1.5u -0.39 1.501u 0.21)
xhold far x cap_cmim w=44.7u l=44.7u
xwire_x x vss cparasitic c=0.1p

* autozero switch, opens before the first kick
xzero out zero x vss sg13_lv_nmos w=1u l=0.13u
vzero zero 0 pwl(0 {vdd} 0.3u {vdd} 0.3002u 0)

* dc forcing, opened for the transient
rforce out force 1m
vforce force 0 0
rinput x input 1m
vinput input 0 {vcm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vmeas) i(vsup) v(far) v(plate)
op
let supply = v(vdd)
set supplyvalue = "$&supply"

* out held at 0 V, the source current is i_r
dc vinput 0.15 0.75 0.002
let source = i(vmeas)
wrdata boost_source.txt source

* out held at vdd, the sink current is i_l
alter vforce dc = $supplyvalue
dc vinput 0.15 0.75 0.002
let sink = -i(vmeas)
wrdata boost_sink.txt sink

* kick in the hold connection
* the first kick takes out to 0.84 V, the second is the 0.6 V full-scale step to 0.24 V.
* release_pct reads the tail as the supply current of xamp, which carries no other load.
alter rforce = 1e15
alter rinput = 1e15
tran 0.5n 4.6u
let kick = v(far) - v(plate)
let output = i(vmeas)
let supplycurrent = -i(vsup)
wrdata boost_kick.txt kick output supplycurrent
.endc
.end
