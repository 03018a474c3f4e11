* bleska track-and-hold, top level

.subckt bleska vdd vss vin vout clk_s clk_c iref en ready

* pin buffers
xbuf_clk_s clk_s clk_s_int vdd vss bleska_buffer
xbuf_clk_c clk_c clk_c_int vdd vss bleska_buffer
xbuf_en en en_int vdd vss bleska_buffer

* wake-up sequencer on its own switched rail
* Its kit flip-flops leak about 20 nA each at fast_hot, so the rail is cut in
* power-down. The clear is released a few ns after the rail is up, and both
* outputs are gated by en so that a dead rail never reaches the blocks.
xrail_on en_low en_int vss vss sg13_lv_nmos w=0.3u l=0.13u
xrail_off en_low en_int vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xheader_top rail_mid en_low vdd vdd sg13_lv_pmos w=8u l=0.13u    $ two in series cut the off leakage
xheader_bottom vdd_seq en_low rail_mid vdd sg13_lv_pmos w=8u l=0.13u $ about 1 kohm together, 20 mv at the clock edges
xrail_cap vdd_seq vss cap_cmim w=20u l=20u                        $ 0.6 pf holds the rail through a clock edge
xclear_delay1 clear_mid en_int vss vss sg13_lv_nmos w=0.3u l=0.5u $ long channels give a few ns
xclear_delay2 clear_mid en_int vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xclear_delay3 en_seq clear_mid vss vss sg13_lv_nmos w=0.3u l=0.5u
xclear_delay4 en_seq clear_mid vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xwire_clear_mid clear_mid vss cparasitic c=20f                    $ wire load and delay, 200 um
xseq clk_c_int en_seq bias_en_seq ready_seq vdd_seq vss bleska_sequencer
xgate_bias_en bias_en_seq en_int bias_en vdd vss bleska_and
xgate_ready ready_seq en_int ready vdd vss bleska_and

* analog blocks
xbias iref bias_en ibias vcm vdd vss bleska_bias
xclock clk_s_int bias_en phi1 phi1_b phi1e phi1e_b phi2 phi2_b vdd vss bleska_clockgen
xswitch vin a phi1 phi1_b vdd vss bleska_switch
xhold a x y vout vcm phi1 phi1_b phi1e phi1e_b phi2 phi2_b vdd vss bleska_holdcap
xamp y x vout ibias vcm bias_en vdd vss bleska_holdamp

* wire loads between blocks
* The blocks load their own port nets with their share of the wire. These are
* the longer routes from the pin buffers and the sequencer across the macro.
xwire_bias_en bias_en vss cparasitic c=12f $ wire load, 120 um to three blocks
xwire_clk_s clk_s_int vss cparasitic c=6f
xwire_clk_c clk_c_int vss cparasitic c=6f
xwire_en en_int vss cparasitic c=10f
xwire_vdd_seq vdd_seq vss cparasitic c=10f

.ends bleska

* two sg13_lv inverters, non-inverting
.subckt bleska_buffer in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=0.3u l=0.13u   $ small input load on the pin
xp1 mid in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=0.6u l=0.13u  $ drives about 50 fF with sub-ns edges
xp2 out mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u
.ends bleska_buffer

* and gate, a nand and an inverter
.subckt bleska_and a b out vdd vss
xn1 nand a stack vss sg13_lv_nmos w=0.6u l=0.13u
xn2 stack b vss vss sg13_lv_nmos w=0.6u l=0.13u
xp1 nand a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 nand b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn3 out nand vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives about 50 fF with sub-ns edges
xp3 out nand vdd vdd sg13_lv_pmos w=1.2u l=0.13u
.ends bleska_and
