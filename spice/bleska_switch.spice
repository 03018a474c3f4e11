.subckt bleska_switch vin a phi1 phi1_b vdd vss

* main switch
xmain vin gate a vss sg13_lv_nmos w=8u l=0.13u ng=8 ; about 220 ohm at 0.84 v and the slow corners, against 350

* boost capacitor, top plate on the boosted side
xboost top bottom cap_cmim w=14u l=14u ; 294 ff, ten times the gate node load
xwire_bottom_plate bottom vss cparasitic c=15f ; bottom plate to substrate, about 5 percent

* recharge in the off phase
xcharge vdd gate top top sg13_lv_pmos w=1u l=0.13u ; refills top to vdd within the 490 ns hold
xbottom_reset bottom phi1_b vss vss sg13_lv_nmos w=4u l=0.13u ; pulls bottom and so the gate down to about vdd before the gate reset acts

* gate discharge, drain held at vdd in track so the stack never sees more than vdd
xgate_protect gate vdd middle vss sg13_lv_nmos w=1u l=0.13u ; splits the boosted swing
xgate_reset middle phi1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; pulls the gate low in hold and power-down
xmiddle_hold middle phi1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; holds middle at vdd against the gate kick
xmiddle_cap vss middle vss vss sg13_lv_nmos w=1u l=1u ; gate capacitor, keeps the phi1_b edge from lifting middle above vdd

* boost path to the gate
xboost_pass top steer gate top sg13_lv_pmos w=2u l=0.13u ; charges the gate node in about 1 ns
xsteer_up top gate steer top sg13_lv_pmos w=1u l=0.13u ; cuts the boost path early in hold, else a crowbar through the gate reset at slow_cold
xsteer_start steer phi1 bottom vss sg13_lv_nmos w=3u l=0.13u ; starts the turn-on, three times steer_up
xsteer_follow steer gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ; boosted, passes vin to steer
xsteer_cap steer bottom cap_cmim w=3u l=3u ; 13 ff, holds steer to bottom against the phi1 edge
xbottom_pass vin gate bottom vss sg13_lv_nmos w=2u l=0.13u ; lifts the bottom plate to vin

* wire loads
xwire_gate gate vss cparasitic c=2f ; wire load, 20 um
xwire_top top vss cparasitic c=6f ; wire load, 20 um, and the n-well of the top-side pmos
xwire_steer steer vss cparasitic c=1f ; wire load, 10 um
xwire_middle middle vss cparasitic c=0.5f ; wire load, 5 um
xwire_vin vin vss cparasitic c=2f ; wire load, 20 um
xwire_a a vss cparasitic c=2f ; wire load, 20 um
xwire_phi1 phi1 vss cparasitic c=1.5f ; wire load, 15 um
xwire_phi1_b phi1_b vss cparasitic c=2f ; wire load, 20 um
.ends bleska_switch
