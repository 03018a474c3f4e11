.subckt bleska_clockgen clk en phi1 phi1_b phi1e phi1e_b phi2 phi2_b vdd vss

* input inverters
xclk_inv clk clk_b vdd vss bleska_clockgen_inv wn=0.5u wp=1u ; light, drives one nor input
xen_inv en en_b vdd vss bleska_clockgen_inv wn=0.5u wp=1u ; light, static in operation

* cross-coupled nor pair, each held off by the other phase's delayed output
xtrack_nor clk_b en_b phi2_done track vdd vss bleska_clockgen_nor3
xhold_nor clk en_b phi1_done hold vdd vss bleska_clockgen_nor3

* early phase, leads phi1 by the rc below
xphi1e_b track phi1e_b vdd vss bleska_clockgen_inv wn=1u wp=2u ; drives the autozero and reference gates
xphi1e phi1e_b phi1e vdd vss bleska_clockgen_inv wn=1u wp=2u lp=0.2u ; long pmos for power-down leakage

* phi1 lags phi1e by about 1 ns, set by poly rc so it tracks little with process and temperature
xlag_r track lag vss rppd w=0.5u l=50u ; about 26 kohm
xlag_c lag vss cap_cmim w=5u l=5u ; 37 ff, rc of 1 ns
xlag_inv1 lag lag_b vdd vss bleska_clockgen_inv wn=0.3u wp=0.6u ; small, squares the rc edge
xlag_inv2 lag_b lag_sharp vdd vss bleska_clockgen_inv wn=0.6u wp=1.2u lp=0.2u ; taper to the output stage
xphi1_b lag_sharp phi1_b vdd vss bleska_clockgen_inv wn=2u wp=4u ; drives the switch resets, about 20 ff
xphi1 phi1_b phi1 vdd vss bleska_clockgen_inv wn=1u wp=2u lp=0.2u ; drives the switch start-up device

* hold phase
xphi2_b hold phi2_b vdd vss bleska_clockgen_inv wn=2u wp=4u ; drives the flip and noise pmos gates, about 100 ff
xphi2 phi2_b phi2 vdd vss bleska_clockgen_inv wn=2u wp=4u lp=0.2u ; drives the flip and noise nmos gates, about 50 ff

* non-overlap delays, poly rc from each output back to the other nor
* a gate capacitor is used in place of cap_cmim because its charge above vdd/2 falls at the slow corners, which offsets the slower gates and narrows the gap spread across corners
xphi1_late_r phi1 phi1_late vss rppd w=0.5u l=72u ; about 37 kohm
xphi1_late_c vss phi1_late vss vss sg13_lv_nmos w=2.6u l=2u ; gate capacitor, 2.6/2 centres the gap at 2 to 4 ns
xphi2_late_r phi2 phi2_late vss rppd w=0.5u l=72u ; same as the phi1 side
xphi2_late_c vss phi2_late vss vss sg13_lv_nmos w=2.6u l=2u ; same as the phi1 side

* the nor inputs switch near vdd/4, so square the rc edges at vdd/2 first
xphi1_late_inv phi1_late phi1_late_b vdd vss bleska_clockgen_inv wn=0.3u wp=0.6u ; small, balanced threshold
xphi1_done phi1_late_b phi1_done vdd vss bleska_clockgen_inv wn=0.6u wp=1.2u lp=0.2u ; drives the nor input
xphi2_late_inv phi2_late phi2_late_b vdd vss bleska_clockgen_inv wn=0.3u wp=0.6u ; small, balanced threshold
xphi2_done phi2_late_b phi2_done vdd vss bleska_clockgen_inv wn=0.6u wp=1.2u lp=0.2u ; drives the nor input

* wire loads
xwire_clk clk vss cparasitic c=2f ; wire load, 20 um
xwire_en en vss cparasitic c=2f ; wire load, 20 um
xwire_clk_b clk_b vss cparasitic c=1f ; wire load, 10 um
xwire_en_b en_b vss cparasitic c=2f ; wire load, 20 um
xwire_track track vss cparasitic c=2f ; wire load, 20 um
xwire_hold hold vss cparasitic c=1f ; wire load, 10 um
xwire_lag_b lag_b vss cparasitic c=0.5f ; wire load, 5 um
xwire_lag_sharp lag_sharp vss cparasitic c=0.5f ; wire load, 5 um
xwire_phi1_late phi1_late vss cparasitic c=1f ; wire load, 10 um
xwire_phi2_late phi2_late vss cparasitic c=1f ; wire load, 10 um
xwire_phi1_late_b phi1_late_b vss cparasitic c=0.5f ; wire load, 5 um
xwire_phi2_late_b phi2_late_b vss cparasitic c=0.5f ; wire load, 5 um
xwire_phi1_done phi1_done vss cparasitic c=2f ; wire load, 20 um
xwire_phi2_done phi2_done vss cparasitic c=2f ; wire load, 20 um
xwire_phi1 phi1 vss cparasitic c=8f ; wire load, 80 um to the input switch
xwire_phi1_b phi1_b vss cparasitic c=8f ; wire load, 80 um to the input switch
xwire_phi1e phi1e vss cparasitic c=10f ; wire load, 100 um to the hold capacitor switches
xwire_phi1e_b phi1e_b vss cparasitic c=10f ; wire load, 100 um to the hold capacitor switches
xwire_phi2 phi2 vss cparasitic c=10f ; wire load, 100 um to the hold capacitor switches
xwire_phi2_b phi2_b vss cparasitic c=10f ; wire load, 100 um to the hold capacitor switches
.ends bleska_clockgen

.subckt bleska_clockgen_inv in out vdd vss wn=0.5u wp=1u lp=0.13u
xn out in vss vss sg13_lv_nmos w=wn l=0.13u ; width set by the instance
xp out in vdd vdd sg13_lv_pmos w=wp l=lp ; width and length set by the instance
.ends bleska_clockgen_inv

.subckt bleska_clockgen_nor3 a b c out vdd vss
xna out a vss vss sg13_lv_nmos w=0.5u l=0.13u ; pull-down, one input enough
xnb out b vss vss sg13_lv_nmos w=0.5u l=0.13u ; same
xnc out c vss vss sg13_lv_nmos w=0.5u l=0.13u ; same
xpa out a mid1 vdd sg13_lv_pmos w=3u l=0.13u ; series stack of three, wide for the rising edge
xpb mid1 b mid2 vdd sg13_lv_pmos w=4u l=0.2u ; enable input, long against power-down leakage
xpc mid2 c vdd vdd sg13_lv_pmos w=3u l=0.13u ; same
.ends bleska_clockgen_nor3
