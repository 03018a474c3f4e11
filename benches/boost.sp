bleska_holdamp tail boost, dc sweeps and full-scale kick

.include $ROOT/spice/bleska.spice

* supply, reference and bias block
vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
iref 0 iref 1u
xbias iref en ibias vcm vdd vss bleska_bias

* the amplifier in its hold connection, on its own supply so that
* release_pct reads the tail alone
vsupk vddk 0 {vdd}
xamp y x outamp ibias en vddk vss bleska_holdamp
vmeas outamp out 0
xswitch vin a phi1 phi1_b vdd vss bleska_switch
xhold a x y out vcm phi1 phi1_b phi1e phi1e_b phi2 phi2_b vdd vss bleska_holdcap
xarray out vss cap_cmim w=36.5u l=36.5u
rsource vin_source vin 1k

* dc sweeps in the hold phase: y on vcm, x swept about it, out held at 0 V
* or vdd; the forcing resistors open for the kick
vforcey yforce vcm 0
rforcey yforce y 1m
vinput xforce vcm 0
rforcex xforce x 1m
vforce force 0 0
rforce force out 1m

* hold levels at time 0 for the dc sweeps, track from 4 ns at 0.84 V, hold
* from 0.5 us, track at 0.24 V, then a long hold from 2 us: the full-scale
* step down with 3 us for the release. The phases are the clock generator's,
* with its 1 ns lag of phi1 and 3 ns gaps.
.param t1=0.5u t2=1.5u t3=2u
vphi1e phi1e 0 pwl(0 0 4n 0 4.1n {vdd} {t1} {vdd} {t1+0.1n} 0 {t2+3n} 0 {t2+3.1n} {vdd} {t3} {vdd} {t3+0.1n} 0)
vphi1e_b phi1e_b 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 {t1} 0 {t1+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} 0 {t3} 0 {t3+0.1n} {vdd})
vphi1 phi1 0 pwl(0 0 4n 0 4.1n {vdd} {t1+1n} {vdd} {t1+1.1n} 0 {t2+3n} 0 {t2+3.1n} {vdd} {t3+1n} {vdd} {t3+1.1n} 0)
vphi1_b phi1_b 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 {t1+1n} 0 {t1+1.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} 0 {t3+1n} 0 {t3+1.1n} {vdd})
vphi2 phi2 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {t1+4n} 0 {t1+4.1n} {vdd} {t2} {vdd} {t2+0.1n} 0 {t3+4n} 0 {t3+4.1n} {vdd})
vphi2_b phi2_b 0 pwl(0 0 1n 0 1.1n {vdd} {t1+4n} {vdd} {t1+4.1n} 0 {t2} 0 {t2+0.1n} {vdd} {t3+4n} {vdd} {t3+4.1n} 0)
vin vin_source 0 pwl(0 0.84 1.5u 0.84 1.5002u 0.24)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vcm) v(phi2) i(vmeas) i(vsupk)
op
let supply = v(vdd)
set supplyvalue = "$&supply"

* out held at 0 V, the source current is i_r
dc vinput -0.3 0.3 0.002
let source = i(vmeas)
wrdata boost_source.txt source

* out held at vdd, the sink current is i_l
alter vforce dc = $supplyvalue
dc vinput -0.3 0.3 0.002
let sink = -i(vmeas)
wrdata boost_sink.txt sink

* kick in the hold connection, from zero as the macro powers up
alter rforcey = 1t
alter rforcex = 1t
alter rforce = 1t
tran 5n 5.1u uic
let kick = v(phi2)
let output = i(vmeas)
let supplycurrent = -i(vsupk)
wrdata boost_kick.txt kick output supplycurrent
.endc
.end
