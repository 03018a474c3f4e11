bleska_holdcap switch resistance, x parasitic and power-down leakage

vsup vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}

* phases from inverters, each block held in one state
xinv_on_a high on_b vdd vss bench_inverter
xinv_on on_b on vdd vss bench_inverter
xinv_off_a vss off_b vdd vss bench_inverter
xinv_off off_b off vdd vss bench_inverter

* flip switch on, a swept, out 5 mV below
vlevel level 0 0.5
vflip level out_flip 0.005
xflip level x_flip y_flip out_flip vcm_flip off on off on on off vdd vss bleska_holdcap
rx_flip x_flip vcm_flip 1g
vvcm_flip vcm_flip 0 0.47

* autozero and reference switches on, x and vcm swept, out and y 5 mV below
vautozero level out_az 0.005
vreference level y_az 0.005
va_az a_az 0 0.5
xaz a_az level y_az out_az level on off on off off on vdd vss bleska_holdcap

* x capacitance in hold, against a bench copy of the hold capacitor
vout_cx out_cx 0 dc 0.54
ix 0 x_cx dc 0 ac 1
rx_cx x_cx vcm_cx 1g
ry_cx y_cx vcm_cx 1g
vvcm_cx vcm_cx 0 0.47
xcx a_cx x_cx y_cx out_cx vcm_cx off on off on on off vdd vss bleska_holdcap
iref_cap 0 plate ac 1
rref_cap plate 0 1g
xref_cap plate 0 cap_cmim w=44.7u l=44.7u

* power-down, every phase low, on its own supply
vleak vdd vdd_pd 0
va_pd a_pd 0 0.84
vout_pd out_pd 0 0.24
vvcm_pd vcm_pd 0 0.47
xpd a_pd x_pd y_pd out_pd vcm_pd off on off on off on vdd_pd vss bleska_holdcap

.subckt bench_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends bench_inverter

.control
set num_threads=1
dc vlevel 0.24 0.84 0.01
let rflip = -0.005/i(vflip)
let rautozero = -0.005/i(vautozero)
let rreference = -0.005/i(vreference)
meas dc flip_ron_max_ohm max rflip from=0.24 to=0.84
meas dc autozero_ron_ohm find rautozero at=0.47
meas dc autozero_ron_max_ohm max rautozero from=0.42 to=0.52
meas dc reference_ron_ohm find rreference at=0.47
meas dc reference_ron_max_ohm max rreference from=0.42 to=0.52
echo "flip_ron_max_ohm = $&flip_ron_max_ohm"
echo "autozero_ron_ohm = $&autozero_ron_ohm"
echo "autozero_ron_max_ohm = $&autozero_ron_max_ohm"
echo "reference_ron_ohm = $&reference_ron_ohm"
echo "reference_ron_max_ohm = $&reference_ron_max_ohm"

ac lin 1 1meg 1meg
let cx = -1/(2*pi*1e6*imag(v(x_cx)))
let chold = -1/(2*pi*1e6*imag(v(plate)))
let x_parasitic_ff = (cx - chold)*1e15
echo "x_parasitic_ff = $&x_parasitic_ff"

tran 1n 2u
meas tran leak_a avg i(vleak) from=1u to=2u
let leak_na = leak_a*1e9
echo "leak_na = $&leak_na"
.endc

.end
