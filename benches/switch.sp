bleska_switch track resistance

* supply and sample clock
vsup vdd_src 0 {vdd}
vmeas vdd_src vdd 0
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.5u 200p 200p 0.4998u 1u)

* one switch and its own drive per level, a held 5 mV above vin
xdrive024b clk phi1_b024 vdd vss bench_inverter
xdrive024 phi1_b024 phi1024 vdd vss bench_inverter
vin024 vin024 0 0.24
va024 a024 0 0.245
xswitch024 vin024 a024 phi1024 phi1_b024 vdd vss bleska_switch

xdrive034b clk phi1_b034 vdd vss bench_inverter
xdrive034 phi1_b034 phi1034 vdd vss bench_inverter
vin034 vin034 0 0.34
va034 a034 0 0.345
xswitch034 vin034 a034 phi1034 phi1_b034 vdd vss bleska_switch

xdrive044b clk phi1_b044 vdd vss bench_inverter
xdrive044 phi1_b044 phi1044 vdd vss bench_inverter
vin044 vin044 0 0.44
va044 a044 0 0.445
xswitch044 vin044 a044 phi1044 phi1_b044 vdd vss bleska_switch

xdrive054b clk phi1_b054 vdd vss bench_inverter
xdrive054 phi1_b054 phi1054 vdd vss bench_inverter
vin054 vin054 0 0.54
va054 a054 0 0.545
xswitch054 vin054 a054 phi1054 phi1_b054 vdd vss bleska_switch

xdrive064b clk phi1_b064 vdd vss bench_inverter
xdrive064 phi1_b064 phi1064 vdd vss bench_inverter
vin064 vin064 0 0.64
va064 a064 0 0.645
xswitch064 vin064 a064 phi1064 phi1_b064 vdd vss bleska_switch

xdrive074b clk phi1_b074 vdd vss bench_inverter
xdrive074 phi1_b074 phi1074 vdd vss bench_inverter
vin074 vin074 0 0.74
va074 a074 0 0.745
xswitch074 vin074 a074 phi1074 phi1_b074 vdd vss bleska_switch

xdrive084b clk phi1_b084 vdd vss bench_inverter
xdrive084 phi1_b084 phi1084 vdd vss bench_inverter
vin084 vin084 0 0.84
va084 a084 0 0.845
xswitch084 vin084 a084 phi1084 phi1_b084 vdd vss bleska_switch

.subckt bench_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends bench_inverter

.control
set num_threads=1
save i(va024) i(va034) i(va044) i(va054) i(va064) i(va074) i(va084) v(vdd)
tran 1n 1.95u
let ron_max = 0
let current024 = i(va024)[length(i(va024)) - 1]
let ron024 = 0.005/abs(current024)
echo "ron_0p24_ohm = $&ron024"
if ron024 > ron_max
  let ron_max = ron024
end
let current034 = i(va034)[length(i(va034)) - 1]
let ron034 = 0.005/abs(current034)
echo "ron_0p34_ohm = $&ron034"
if ron034 > ron_max
  let ron_max = ron034
end
let current044 = i(va044)[length(i(va044)) - 1]
let ron044 = 0.005/abs(current044)
echo "ron_0p44_ohm = $&ron044"
if ron044 > ron_max
  let ron_max = ron044
end
let current054 = i(va054)[length(i(va054)) - 1]
let ron054 = 0.005/abs(current054)
echo "ron_0p54_ohm = $&ron054"
if ron054 > ron_max
  let ron_max = ron054
end
let current064 = i(va064)[length(i(va064)) - 1]
let ron064 = 0.005/abs(current064)
echo "ron_0p64_ohm = $&ron064"
if ron064 > ron_max
  let ron_max = ron064
end
let current074 = i(va074)[length(i(va074)) - 1]
let ron074 = 0.005/abs(current074)
echo "ron_0p74_ohm = $&ron074"
if ron074 > ron_max
  let ron_max = ron074
end
let current084 = i(va084)[length(i(va084)) - 1]
let ron084 = 0.005/abs(current084)
echo "ron_0p84_ohm = $&ron084"
if ron084 > ron_max
  let ron_max = ron084
end
echo "ron_max_ohm = $&ron_max"
.endc

.end
