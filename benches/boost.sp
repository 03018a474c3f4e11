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
xamp y x outamp ibias vcm en vddk vss bleska_holdamp
vmeas outamp out 0
xhold a x y out vcm phi1 phi1_b phi1e phi1e_b phi2 phi2_b vdd vss bleska_holdcap

* clock generator and input switch, unpowered for the dc sweeps, because the
* clock generator has no operating point at slow_cold
vsupc vddc 0 0
xclock clk en phi1 phi1_b phi1e phi1e_b phi2 phi2_b vddc vss bleska_clockgen
xdrive clk_source clk vddc vss bleska_buffer
xswitch vin a phi1 phi1_b vddc vss bleska_switch
rsource vin_source vin 1k

* converter array, switched as in the whole circuit, so that each hold ends
* with a full-scale kick from the plate left at the sample before
.param array_connect=60n array_leave=401n
xdrive_array array_source array_on vddc vss bleska_buffer
xarray_invert_n array_off array_on vss vss sg13_lv_nmos w=1u l=0.13u
xarray_invert_p array_off array_on vddc vddc sg13_lv_pmos w=2u l=0.13u
xarray_pass_n out array_on array_plate vss sg13_lv_nmos w=4u l=0.13u ng=1
xarray_pass_p out array_off array_plate vddc sg13_lv_pmos w=16u l=0.26u ng=2
xarray array_plate vss cap_cmim w=36.5u l=36.5u

* dc sweeps with the phases low: y on vcm, x swept about it, out held at
* 0 V or vdd; the forcing resistors open for the kick
vforcey yforce vcm 0
rforcey yforce y 1m
vinput xforce vcm 0
rforcex xforce x 1m
vforce force 0 0
rforce force out 1m

* track at 0.84 V, hold from 0.5 us, track at 0.24 V, then a long hold from
* 2 us: the full-scale step down with 3 us for the release
vclk clk_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0 1.5u 0 1.5002u {vdd} 2u {vdd} 2.0002u 0)
vin vin_source 0 pwl(0 0.84 1.5u 0.84 1.5002u 0.24)
varray array_source 0 pwl(0 0
+ {0.5u+array_connect} 0 {0.5u+array_connect+0.2n} {vdd} {0.5u+array_leave} {vdd} {0.5u+array_leave+0.2n} 0
+ {2u+array_connect} 0 {2u+array_connect+0.2n} {vdd} {2u+array_leave} {vdd} {2u+array_leave+0.2n} 0)
.param plate_start=0.24 plate_release=0.45u
* plate preset through an ideal switch that opens before the first hold, since
* under uic the pass device conducts at t = 0 and would empty an .ic preset
vplate_start plate_start 0 {plate_start}
vplate_hold plate_hold 0 pwl(0 1 {plate_release} 1 {plate_release+1n} 0)
splate_preset array_plate plate_start plate_hold 0 plate_preset
.model plate_preset sw vt=0.5 vh=0.1 ron=100 roff=1e15

* nodes behind the open switches leak almost nothing at -40 C, and the
* operating point fails without a path to ground. With 1 tohm shunts each
* operating point at slow_cold still fell back to a transient one, and the
* run took twice as long; 10 gohm moves out by under 0.1 mV over the kick.
.option rshunt=1e10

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
alter vsupc dc = $supplyvalue
tran 5n 5.1u uic
let kick = v(phi2)
let output = i(vmeas)
let supplycurrent = -i(vsupk)
wrdata boost_kick.txt kick output supplycurrent
.endc
.end
