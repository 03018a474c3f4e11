.subckt bleska_bias iref en ibias vcm vdd vss

* reference input, connected in power-down too so iref never floats
xdiode iref iref vss vss sg13_lv_nmos w=2u l=8u ; long for matching and output resistance

* amplifier bias, a 1:1 copy switched in its drain
xmirror copy iref vss vss sg13_lv_nmos w=2u l=8u ; same device as the diode
xibias_switch ibias en copy vss sg13_lv_nmos w=2u l=0.13u ; under 1 kohm, a few mv off the copy drain
xwire_copy copy vss cparasitic c=1f ; wire load, 10 um

* enable
xen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ; static in operation
xen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.2u ; long against power-down leakage

* vcm divider, 13 over 10 unit resistors for 0.435 of vdd, 0.47 v at 1.08 v
* the divider draws about 4.9 ua at 1.2 v, because the noise capacitor returns up to 0.4 pc a cycle and a 1 ua divider would move vcm by about 100 mv
xdivider_on vdd en_b top vdd sg13_lv_pmos w=4u l=0.2u ; about 1 kohm, long against power-down leakage
xunit1 top upper1 vss rppd w=0.5u l=20u ; unit of 10.5 kohm, rppd for its small temperature coefficient
xunit2 upper1 upper2 vss rppd w=0.5u l=20u ; same unit
xunit3 upper2 upper3 vss rppd w=0.5u l=20u ; same unit
xunit4 upper3 upper4 vss rppd w=0.5u l=20u ; same unit
xunit5 upper4 upper5 vss rppd w=0.5u l=20u ; same unit
xunit6 upper5 upper6 vss rppd w=0.5u l=20u ; same unit
xunit7 upper6 upper7 vss rppd w=0.5u l=20u ; same unit
xunit8 upper7 upper8 vss rppd w=0.5u l=20u ; same unit
xunit9 upper8 upper9 vss rppd w=0.5u l=20u ; same unit
xunit10 upper9 upper10 vss rppd w=0.5u l=20u ; same unit
xunit11 upper10 upper11 vss rppd w=0.5u l=20u ; same unit
xunit12 upper11 upper12 vss rppd w=0.5u l=20u ; same unit
xunit13 upper12 vcm vss rppd w=0.5u l=20u ; same unit
xunit14 vcm lower1 vss rppd w=0.5u l=20u ; same unit
xunit15 lower1 lower2 vss rppd w=0.5u l=20u ; same unit
xunit16 lower2 lower3 vss rppd w=0.5u l=20u ; same unit
xunit17 lower3 lower4 vss rppd w=0.5u l=20u ; same unit
xunit18 lower4 lower5 vss rppd w=0.5u l=20u ; same unit
xunit19 lower5 lower6 vss rppd w=0.5u l=20u ; same unit
xunit20 lower6 lower7 vss rppd w=0.5u l=20u ; same unit
xunit21 lower7 lower8 vss rppd w=0.5u l=20u ; same unit
xunit22 lower8 lower9 vss rppd w=0.5u l=20u ; same unit
xunit23 lower9 bottom vss rppd w=0.5u l=20u ; same unit
xdivider_off bottom en vss vss sg13_lv_nmos w=2u l=0.13u ; about 1 kohm, matches the top switch
xvcm_clamp vcm en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds vcm at vss in power-down

* fast start
* A divider of the same ratio at a third of the resistance is on for about
* half a microsecond after en, so that vcm is near its level long before
* ready. The main divider alone was still closing the last 0.3 mv at ready,
* and the slope left there is stored as offset in the first sample.
xfast_on1 vdd fast_b fast_mid vdd sg13_lv_pmos w=24u l=0.2u ; with xfast_on2 three top switches, keeps the ratio
xfast_on2 fast_mid fast_b fast_top vdd sg13_lv_pmos w=24u l=0.2u ; stacked against power-down leakage
xfast1 fast_top fast_upper1 vss rppd w=0.5u l=6.66u ; a third of the unit
xfast2 fast_upper1 fast_upper2 vss rppd w=0.5u l=6.66u ; same unit
xfast3 fast_upper2 fast_upper3 vss rppd w=0.5u l=6.66u ; same unit
xfast4 fast_upper3 fast_upper4 vss rppd w=0.5u l=6.66u ; same unit
xfast5 fast_upper4 fast_upper5 vss rppd w=0.5u l=6.66u ; same unit
xfast6 fast_upper5 fast_upper6 vss rppd w=0.5u l=6.66u ; same unit
xfast7 fast_upper6 fast_upper7 vss rppd w=0.5u l=6.66u ; same unit
xfast8 fast_upper7 fast_upper8 vss rppd w=0.5u l=6.66u ; same unit
xfast9 fast_upper8 fast_upper9 vss rppd w=0.5u l=6.66u ; same unit
xfast10 fast_upper9 fast_upper10 vss rppd w=0.5u l=6.66u ; same unit
xfast11 fast_upper10 fast_upper11 vss rppd w=0.5u l=6.66u ; same unit
xfast12 fast_upper11 fast_upper12 vss rppd w=0.5u l=6.66u ; same unit
xfast13 fast_upper12 vcm vss rppd w=0.5u l=6.66u ; same unit
xfast14 vcm fast_lower1 vss rppd w=0.5u l=6.66u ; same unit
xfast15 fast_lower1 fast_lower2 vss rppd w=0.5u l=6.66u ; same unit
xfast16 fast_lower2 fast_lower3 vss rppd w=0.5u l=6.66u ; same unit
xfast17 fast_lower3 fast_lower4 vss rppd w=0.5u l=6.66u ; same unit
xfast18 fast_lower4 fast_lower5 vss rppd w=0.5u l=6.66u ; same unit
xfast19 fast_lower5 fast_lower6 vss rppd w=0.5u l=6.66u ; same unit
xfast20 fast_lower6 fast_lower7 vss rppd w=0.5u l=6.66u ; same unit
xfast21 fast_lower7 fast_lower8 vss rppd w=0.5u l=6.66u ; same unit
xfast22 fast_lower8 fast_lower9 vss rppd w=0.5u l=6.66u ; same unit
xfast23 fast_lower9 fast_bottom vss rppd w=0.5u l=6.66u ; same unit
xfast_off fast_bottom fast vss vss sg13_lv_nmos w=6u l=0.13u ; three bottom switches

* fast start timer
* A copy of iref empties a capacitor precharged to vdd in power-down, 0.8 pf
* to about vdd/2 at 1 ua, some 0.55 us at slow_hot. The copy stops drawing
* once the capacitor is empty, so the timer costs nothing after the wake-up.
xtimer_reset timer en vdd vdd sg13_lv_pmos w=1u l=0.13u ; precharge in power-down
xtimer_start timer en timer_copy vss sg13_lv_nmos w=1u l=0.13u
xtimer_copy timer_copy iref vss vss sg13_lv_nmos w=2u l=8u ; same device as the diode
xtimer_cap timer vss cap_cmim w=23.1u l=23.1u ; 0.8 pf
* The timer's slow edge is squared before it reaches the switches, because a
* top switch that opens ns before the bottom one pulls vcm down by millivolts.
xtimer_inv_n timer_b timer vss vss sg13_lv_nmos w=0.5u l=0.5u ; long, less crossing current while timer falls
xtimer_inv_p timer_b timer vdd vdd sg13_lv_pmos w=1u l=0.5u ; long, as the nmos
xtimer_sharp_n timer_sharp timer_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xtimer_sharp_p timer_sharp timer_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xfast_nand_n1 fast_b en fast_stack vss sg13_lv_nmos w=1u l=0.13u
xfast_nand_n2 fast_stack timer_sharp vss vss sg13_lv_nmos w=1u l=0.13u
xfast_nand_p1 fast_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xfast_nand_p2 fast_b timer_sharp vdd vdd sg13_lv_pmos w=1u l=0.13u
xfast_inv_n fast fast_b vss vss sg13_lv_nmos w=1u l=0.13u
xfast_inv_p fast fast_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire loads
xwire_iref iref vss cparasitic c=10f ; wire load, 100 um from the pin
xwire_en en vss cparasitic c=2f ; wire load, 20 um
xwire_en_b en_b vss cparasitic c=5f ; wire load, 50 um
xwire_ibias ibias vss cparasitic c=20f ; wire load, 200 um to the amplifier
xwire_vcm vcm vss cparasitic c=5f ; wire load, 50 um
xwire_top top vss cparasitic c=2f ; wire load, 20 um
xwire_bottom bottom vss cparasitic c=2f ; wire load, 20 um
xwire_timer timer vss cparasitic c=2f ; wire load, 20 um
xwire_timer_sharp timer_sharp vss cparasitic c=2f ; wire load, 20 um
xwire_fast fast vss cparasitic c=3f ; wire load, 30 um
xwire_fast_b fast_b vss cparasitic c=3f ; wire load, 30 um
.ends bleska_bias
