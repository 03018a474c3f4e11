model parameters of the hold path: held error at 13 levels, bias settling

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
* The first hold, at 1.5 us, times the bias. Holds stretched to 1 us from
* 2.5 us then take 0.24 to 0.84 V in 50 mV steps in the hold bench's order
* that jumps, because the boosted tail takes microseconds to release and the
* held error carries some of it. The model adds its own settling, so these
* are read settled, at the end of each hold.
vclk clk_source 0 pwl(0 {vdd} 1.5u {vdd} 1.5002u 0
+ 2u 0 2.0002u {vdd} 2.5u {vdd} 2.5002u 0
+ 3.5u 0 3.5002u {vdd} 4u {vdd} 4.0002u 0
+ 5u 0 5.0002u {vdd} 5.5u {vdd} 5.5002u 0
+ 6.5u 0 6.5002u {vdd} 7u {vdd} 7.0002u 0
+ 8u 0 8.0002u {vdd} 8.5u {vdd} 8.5002u 0
+ 9.5u 0 9.5002u {vdd} 10u {vdd} 10.0002u 0
+ 11u 0 11.0002u {vdd} 11.5u {vdd} 11.5002u 0
+ 12.5u 0 12.5002u {vdd} 13u {vdd} 13.0002u 0
+ 14u 0 14.0002u {vdd} 14.5u {vdd} 14.5002u 0
+ 15.5u 0 15.5002u {vdd} 16u {vdd} 16.0002u 0
+ 17u 0 17.0002u {vdd} 17.5u {vdd} 17.5002u 0
+ 18.5u 0 18.5002u {vdd} 19u {vdd} 19.0002u 0
+ 20u 0 20.0002u {vdd} 20.5u {vdd} 20.5002u 0)
xdrive_clk clk_source clk vdd vss bleska_buffer
xclock clk en phi1 phi1_b phi1e phi1e_b phi2 phi2_b vdd vss bleska_clockgen
vin vin_source 0 pwl(0 0.84
+ 2.02u 0.84 2.0202u 0.54
+ 3.52u 0.54 3.5202u 0.24
+ 5.02u 0.24 5.0202u 0.84
+ 6.52u 0.84 6.5202u 0.39
+ 8.02u 0.39 8.0202u 0.69
+ 9.52u 0.69 9.5202u 0.29
+ 11.02u 0.29 11.0202u 0.79
+ 12.52u 0.79 12.5202u 0.44
+ 14.02u 0.44 14.0202u 0.64
+ 15.52u 0.64 15.5202u 0.34
+ 17.02u 0.34 17.0202u 0.74
+ 18.52u 0.74 18.5202u 0.49
+ 20.02u 0.49 20.0202u 0.59)
rsource vin_source vin 1k
xswitch vin a phi1 phi1_b vdd vss bleska_switch
xhold a x y out vcm phi1 phi1_b phi1e phi1e_b phi2 phi2_b vdd vss bleska_holdcap
xamp y x out ibias vcm en vdd vss bleska_holdamp

* converter array from 60 to 401 ns into each hold, through the benches' gate
varray array_source 0 pwl(0 0
+ 1.56u 0 1.5602u {vdd} 1.901u {vdd} 1.9012u 0
+ 2.56u 0 2.5602u {vdd} 2.901u {vdd} 2.9012u 0
+ 4.06u 0 4.0602u {vdd} 4.401u {vdd} 4.4012u 0
+ 5.56u 0 5.5602u {vdd} 5.901u {vdd} 5.9012u 0
+ 7.06u 0 7.0602u {vdd} 7.401u {vdd} 7.4012u 0
+ 8.56u 0 8.5602u {vdd} 8.901u {vdd} 8.9012u 0
+ 10.06u 0 10.0602u {vdd} 10.401u {vdd} 10.4012u 0
+ 11.56u 0 11.5602u {vdd} 11.901u {vdd} 11.9012u 0
+ 13.06u 0 13.0602u {vdd} 13.401u {vdd} 13.4012u 0
+ 14.56u 0 14.5602u {vdd} 14.901u {vdd} 14.9012u 0
+ 16.06u 0 16.0602u {vdd} 16.401u {vdd} 16.4012u 0
+ 17.56u 0 17.5602u {vdd} 17.901u {vdd} 17.9012u 0
+ 19.06u 0 19.0602u {vdd} 19.401u {vdd} 19.4012u 0
+ 20.56u 0 20.5602u {vdd} 20.901u {vdd} 20.9012u 0)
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
tran 1n 21.51u uic
let bias = i(vibias)
wrdata hold_path.txt v(clk) v(vin_source) v(out) v(vcm) bias
.endc
.end
