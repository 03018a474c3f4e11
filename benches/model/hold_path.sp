model parameters of the hold path: settled held error at three levels, bias settling

.include $ROOT/spice/bleska.spice

* supply, reference current, and en through two inverters, high from the start
vsup vdd 0 {vdd}
vss vss 0 0
iref 0 iref 1u
ven en_source 0 {vdd}
xdrive_en en_source en vdd vss bleska_buffer

* bias read through a 0 V source
xbias iref en ibias_block vcm vdd vss bleska_bias
vibias ibias_block ibias 0

* the analog path of the macro
* Each held level follows a step of the input, as samples of a converter do,
* because the boosted tail takes microseconds to release and the held error
* carries some of it. Holds from 2.5, 4 and 5.5 us are stretched to 1 us.
vclk clk_source 0 pwl(0 {vdd} 1.5u {vdd} 1.5002u 0 2u 0 2.0002u {vdd}
+ 2.5u {vdd} 2.5002u 0 3.5u 0 3.5002u {vdd} 4u {vdd} 4.0002u 0 5u 0 5.0002u {vdd}
+ 5.5u {vdd} 5.5002u 0)
xdrive_clk clk_source clk vdd vss bleska_buffer
xclock clk en phi1 phi1_b phi1e phi1e_b phi2 phi2_b vdd vss bleska_clockgen
vin vin_source 0 pwl(0 0.84 2.02u 0.84 2.0202u 0.24 3.52u 0.24 3.5202u 0.84 5.02u 0.84 5.0202u 0.54)
rsource vin_source vin 1k
xswitch vin a phi1 phi1_b vdd vss bleska_switch
xhold a x y out vcm phi1 phi1_b phi1e phi1e_b phi2 phi2_b vdd vss bleska_holdcap
xamp y x out ibias vcm en vdd vss bleska_holdamp

* converter array from 60 to 401 ns into each hold, through the benches' gate
varray array_source 0 pwl(0 0 1.56u 0 1.5602u {vdd} 1.901u {vdd} 1.9012u 0
+ 2.56u 0 2.5602u {vdd} 2.901u {vdd} 2.9012u 0 4.06u 0 4.0602u {vdd} 4.401u {vdd} 4.4012u 0
+ 5.56u 0 5.5602u {vdd} 5.901u {vdd} 5.9012u 0)
xdrive_array array_source array_on vdd vss bleska_buffer
xarray_invert_n array_off array_on vss vss sg13_lv_nmos w=1u l=0.13u
xarray_invert_p array_off array_on vdd vdd sg13_lv_pmos w=2u l=0.13u
xarray_pass_n out array_on array_plate vss sg13_lv_nmos w=4u l=0.13u ng=1
xarray_pass_p out array_off array_plate vdd sg13_lv_pmos w=16u l=0.26u ng=2
xarray array_plate vss cap_cmim w=36.5u l=36.5u
.param plate_start=0.84 plate_release=1.45u
* plate preset through an ideal switch that opens before the first hold, since
* under uic the pass device conducts at t = 0 and would empty an .ic preset
vplate_start plate_start 0 {plate_start}
vplate_hold plate_hold 0 pwl(0 1 {plate_release} 1 {plate_release+1n} 0)
splate_preset array_plate plate_start plate_hold 0 plate_preset
.model plate_preset sw vt=0.5 vh=0.1 ron=100 roff=1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vin_source) v(clk) v(vcm) i(vibias)
tran 1n 6.5u uic
let bias = i(vibias)
wrdata hold_path.txt v(clk) v(vin_source) v(out) v(vcm) bias
.endc
.end
