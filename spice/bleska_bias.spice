.subckt bleska_bias iref en ibias vcm vdd vss

* reference input, kept on in power-down so iref never floats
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

* wire loads
xwire_iref iref vss cparasitic c=10f ; wire load, 100 um from the pin
xwire_en en vss cparasitic c=2f ; wire load, 20 um
xwire_en_b en_b vss cparasitic c=5f ; wire load, 50 um
xwire_ibias ibias vss cparasitic c=20f ; wire load, 200 um to the amplifier
xwire_vcm vcm vss cparasitic c=5f ; wire load, 50 um
xwire_top top vss cparasitic c=2f ; wire load, 20 um
xwire_bottom bottom vss cparasitic c=2f ; wire load, 20 um
.ends bleska_bias
