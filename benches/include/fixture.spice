* bench fixture shared by the whole-circuit decks

.include $ROOT/spice/bleska.spice

* supplies: the macro's current is read in vmeasure
vsupply vdd_bench 0 {vdd}
vmeasure vdd_bench vdd 0

* reference current into the pin, returning through vss
* It starts and stops with en at the source, as the pin table allows, so no
* reference current flows in power-down.
greference 0 iref en_source 0 {1u/vdd}

* input through the source impedance
rsource vin_source vin 1k

* clocks and enable from 200 ps edges through two inverters
xdrive_clk_s clk_s_source clk_s vdd_bench 0 bleska_buffer
xdrive_clk_c clk_c_source clk_c vdd_bench 0 bleska_buffer
xdrive_en en_source en vdd_bench 0 bleska_buffer

* converter sampling array, switched
* Every deck drives array_source high from array_connect to array_leave into
* each hold, timed from its own clk_s edges. Nothing resets the plate, so it
* starts each hold at the previous sample, and the first at plate_start.
.param array_connect=60n array_leave=401n
xdrive_array array_source array_on vdd_bench 0 bleska_buffer
xarray_invert_n array_off array_on 0 0 sg13_lv_nmos w=1u l=0.13u
xarray_invert_p array_off array_on vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u
* The gate is sized as a converter sizes its sampling switch, for
* resistance and for leakage, because its leakage in track loads out while
* the amplifier autozeroes: under 8 kohm across the span at slow_cold (16 ns
* with the array, 21 time constants before the read), and under 8 nA at
* fast_hot when off with the plate at a rail. The NMOS stays at minimum
* length, where it leaks least; the PMOS at 0.26 um leaks less and is
* stronger mid-span than at 0.13 um.
xarray_pass_n vout array_on array_plate 0 sg13_lv_nmos w=4u l=0.13u ng=1
xarray_pass_p vout array_off array_plate vdd_bench sg13_lv_pmos w=16u l=0.26u ng=2
xarray array_plate 0 cap_cmim w=36.5u l=36.5u

* plate preset
* Under uic every node starts at 0 V, the array gate's inverter too, so the
* PMOS pass device conducts at t = 0 and would empty an .ic preset into vout.
* An ideal switch holds the plate at plate_start instead and opens at
* plate_release, before the first hold; every deck sets both, and its post
* prints the plate at the first sampling edge.
vplate_start plate_start 0 {plate_start}
vplate_hold plate_hold 0 pwl(0 1 {plate_release} 1 {plate_release+1n} 0)
splate_preset array_plate plate_start plate_hold 0 plate_preset
.model plate_preset sw vt=0.5 vh=0.1 ron=100 roff=1e15

xdut vdd 0 vin vout clk_s clk_c iref en ready bleska
