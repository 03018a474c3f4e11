* bench fixture shared by the whole-circuit decks

.include $ROOT/spice/bleska.spice

* supplies: the macro's current is read in vmeasure
vsupply vdd_bench 0 {vdd}
vmeasure vdd_bench vdd 0

* reference current into the pin, returning through vss
ireference 0 iref 1u

* input through the source impedance
rsource vin_source vin 1k

* clocks and enable from 200 ps edges through two inverters
xdrive_clk_s clk_s_source clk_s vdd_bench 0 bleska_buffer
xdrive_clk_c clk_c_source clk_c vdd_bench 0 bleska_buffer
xdrive_en en_source en vdd_bench 0 bleska_buffer

* converter sampling array, switched
* Every deck drives array_source high from array_connect to array_leave into
* each hold, timed from its own clk_s edges. Nothing resets the plate, so it
* starts each hold at the previous sample.
.param array_connect=60n array_leave=401n
xdrive_array array_source array_on vdd_bench 0 bleska_buffer
xarray_invert_n array_off array_on 0 0 sg13_lv_nmos w=1u l=0.13u
xarray_invert_p array_off array_on vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u
xarray_pass_n vout array_on array_plate 0 sg13_lv_nmos w=40u l=0.13u ng=4 ; under 1.2 kohm across the span at slow_cold, so 2.4 ns with the array, a tenth of the hold time constant
xarray_pass_p vout array_off array_plate vdd_bench sg13_lv_pmos w=80u l=0.13u ng=8
xarray array_plate 0 cap_cmim w=36.5u l=36.5u

xdut vdd 0 vin vout clk_s clk_c iref en ready bleska
