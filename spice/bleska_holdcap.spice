.subckt bleska_holdcap a x y out vcm phi1 phi1_b phi1e phi1e_b phi2 phi2_b vdd vss

* hold capacitor, top plate on x to keep the substrate parasitic off the amplifier input
xhold x a cap_cmim w=44.7u l=44.7u ; 3.0 pf, sets kt/c and the hold feedback factor
xplate_a a vss cparasitic c=60f ; bottom plate to substrate, about 2 percent
xplate_x x vss cparasitic c=10f ; top plate fringe, shielded by the bottom plate

* autozero and reference switches, matched so their charge injection is common mode
xautozero x phi1e out vss sg13_lv_nmos w=10u l=0.13u ng=2 ; under 5 kohm at vcm up to 0.5 v, slow_cold
xreference y phi1e vcm vss sg13_lv_nmos w=10u l=0.13u ng=2 ; same device as the autozero switch
xreference_cap y vss cap_cmim w=44.7u l=44.7u ; 3.0 pf, matches the hold capacitor seen from x

* reference switch compensation
* The dummy takes back from vcm the channel charge that the reference switch
* leaves there at each sampling edge and returns it at track start, so that
* the divider no longer recovers it during the track. It is clocked by phi2,
* which rises after phi1e falls, because a dummy turning on before the switch
* opens would pull y down at the sampling edge.
xreference_dummy vcm phi2 vcm vss sg13_lv_nmos w=10u l=0.13u ng=2 ; same device as the reference switch, since a half-size dummy left vcm 0.08 mv high at slow_hot

* flip switch, a transmission gate sized from the slow_cold sweep
xflip_n a phi2 out vss sg13_lv_nmos w=20u l=0.13u ng=2 ; under 3 kohm at mid-span with the pmos, slow_cold, wide fingers conduct better there
xflip_p a phi2_b out vdd sg13_lv_pmos w=40u l=0.13u ng=4 ; twice the nmos, carries the upper span

* noise capacitor, fixed on out
* It stays on out in track too. Precharged from vcm it moved vcm by up to
* 70 mv each track, and the amplifier lagged the recovering level by 3 to 5 mv
* at the sampling edge.
xnoise_cap out vss cap_cmim w=40.8u l=40.8u ; 2.5 pf, cuts the held noise bandwidth in hold and track

* track load, off in hold
* The converter array leaves out in track, so out carries this capacitor and
* the noise capacitor there. It is never reset, so the amplifier charges it
* from out and it rests near vcm.
xtrack_switch out phi1e track vss sg13_lv_nmos w=10u l=0.13u ng=2 ; same device as the autozero switch, under 5 kohm at vcm, slow_cold
xtrack_cap track vss cap_cmim w=23.1u l=23.1u ; 0.8 pf, 3.3 pf on out in track with the noise capacitor

* wire loads
xwire_a a vss cparasitic c=10f ; wire load, 100 um to the input switch
xwire_x x vss cparasitic c=3f ; wire load, 30 um to the amplifier
xwire_y y vss cparasitic c=3f ; wire load, 30 um to the amplifier
xwire_out out vss cparasitic c=10f ; wire load, 100 um
xwire_track track vss cparasitic c=5f ; wire load, 50 um
xwire_vcm vcm vss cparasitic c=20f ; wire load, 200 um from the bias block
xwire_phi1 phi1 vss cparasitic c=2f ; wire load, 20 um
xwire_phi1_b phi1_b vss cparasitic c=1f ; wire load, 10 um, unused here
xwire_phi1e phi1e vss cparasitic c=3f ; wire load, 30 um
xwire_phi1e_b phi1e_b vss cparasitic c=1f ; wire load, 10 um, unused here
xwire_phi2 phi2 vss cparasitic c=4f ; wire load, 40 um
xwire_phi2_b phi2_b vss cparasitic c=4f ; wire load, 40 um
.ends bleska_holdcap
