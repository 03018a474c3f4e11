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

* converter sampling array
xarray vout 0 cap_cmim w=36.5u l=36.5u

xdut vdd 0 vin vout clk_s clk_c iref en ready bleska
