model parameters of bleska_holdamp: output currents, track error, loads and hold loop

* supply and bias, one bias block for each amplifier
vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vin vin 0 0.54
irefs 0 irefs 1u
xbiass irefs en ibiass vcms vdd vss bleska_bias
ireft 0 ireft 1u
xbiast ireft en ibiast vcmt vdd vss bleska_bias
irefh 0 irefh 1u
xbiash irefh en ibiash vcmh vdd vss bleska_bias

* output currents: x swept about vcm, out held at 0 V or vdd
xstep vcms xs outs ibiass vcms en vdd vss bleska_holdamp
vmeas outs force 0
vforce force 0 0
vstep xs vcms 0

* boost build-up: x stepped 0.3 V off vcm each way, out held mid-span
irefk 0 irefk 1u
xbiask irefk en ibiask vcmk vdd vss bleska_bias
xkickr vcmk xkr outkr ibiask vcmk en vdd vss bleska_holdamp
vkickr xkr vcmk pwl(0 0 10n 0 10.2n -0.3)
vmeasr outkr 0 0.54
irefk2 0 irefk2 1u
xbiask2 irefk2 en ibiask2 vcmk2 vdd vss bleska_bias
xkickf vcmk2 xkf outkf ibiask2 vcmk2 en vdd vss bleska_holdamp
vkickf xkf vcmk2 pwl(0 0 10n 0 10.2n 0.3)
vmeasf outkf 0 0.54

* track connection, phi1 and phi1e high, a dc current into x
xtrack yt xt outt ibiast vcmt en vdd vss bleska_holdamp
xcapt at xt yt outt vcmt vdd vss vdd vss vss vdd vdd vss bleska_holdcap
xswitcht vint at vdd vss vdd vss bleska_switch
rsourcet vin vint 1k
itrack 0 xt dc 0

* hold connection, phi2 high, the array on out through its gate
* x and y float on their capacitors, so 1 gohm paths give them an operating point
.option rshunt=1e12
xhold yh xh drvh ibiash vcmh en vdd vss bleska_holdamp
vzh outh drvh dc 0 ac 0
izh 0 outh dc 0 ac 0
xcaph ah xh yh outh vcmh vss vdd vss vdd vdd vss vdd vss bleska_holdcap
xswitchh vinh ah vss vdd vdd vss bleska_switch
rsourceh vin vinh 1k
xarray_pass_n outh vdd plateh vss sg13_lv_nmos w=4u l=0.13u ng=1
xarray_pass_p outh vss plateh vdd sg13_lv_pmos w=16u l=0.26u ng=2
xarrayh plateh vss cap_cmim w=36.5u l=36.5u
rdcxh outh xh 1g noisy=0
rdcyh vcmh yh 1g noisy=0

* loads: the hold connection with the amplifier off, and the array alone
xload yl xl outl ibiasl vcml vss vdd vss bleska_holdamp
iload 0 outl dc 0 ac 0
xcapl al xl yl outl vcml vss vdd vss vdd vdd vss vdd vss bleska_holdcap
xswitchl vinl al vss vdd vdd vss bleska_switch
rsourcel vin vinl 1k
vcml vcml 0 0.45
rdcbl ibiasl 0 1g noisy=0
rdcl outl xl 1g noisy=0
rdcyl vcml yl 1g noisy=0
xarray platea vss cap_cmim w=36.5u l=36.5u
* the hold capacitor seen from a, every switch open and x on vss
xcapc ahc xc yc outc vcmc vss vdd vss vdd vss vdd vdd vss bleska_holdcap
vxc xc 0 0
ihold 0 ahc dc 0 ac 0
rdcc ahc 0 1g noisy=0
rdcoc outc 0 1g noisy=0
rdcyc yc 0 1g noisy=0
rdcvc vcmc 0 1g noisy=0
iarray 0 platea dc 0 ac 0
rdca platea 0 1g noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* out held at 0 V: the source current; at vdd: the sink current
dc vstep -0.3 0.3 0.002
let source = i(vmeas)
let supply = v(vdd)[0]
set supplyvalue = "$&supply"
set sourceplot = $curplot
alter vforce dc = $supplyvalue
dc vstep -0.3 0.3 0.002
let sink = -i(vmeas)
let source = {$sourceplot}.source
wrdata amplifier_currents.txt source sink

* x against the current into it in track
dc itrack -4u 4u 0.1u
let xlevel = v(xt)
wrdata amplifier_track.txt xlevel

* capacitance on out in hold without the array, of the array, and at a
alter iload ac = 1
alter iarray ac = 1
alter ihold ac = 1
ac lin 1 1meg 1meg
let c_out = 1/(2*pi*1e6*mag(v(outl)))
let c_array = 1/(2*pi*1e6*mag(v(platea)))
let c_hold = 1/(2*pi*1e6*mag(v(ahc)))
echo "c_out = $&c_out"
echo "c_array = $&c_array"
echo "c_hold = $&c_hold"
alter iload ac = 0
alter iarray ac = 0
alter ihold ac = 0

* output currents after the steps, sourced and sunk
tran 0.5n 300n
let rising = -i(vmeasr)
let falling = i(vmeasf)
wrdata amplifier_kick.txt rising falling

* hold loop, tian probe, voltage then current injection
alter vzh ac = 1
ac dec 20 10k 100meg
let vh = v(outh)
let ih = i(vzh)
set voltageplot = $curplot
alter vzh ac = 0
alter izh ac = 1
ac dec 20 10k 100meg
let loophold = -1/(1 - 1/(2*({$voltageplot}.ih*v(outh) - {$voltageplot}.vh*i(vzh)) + {$voltageplot}.vh + i(vzh)))
let maghold = db(loophold)
let phasehold = 180 + cph(loophold)*180/pi
meas ac fc_hold when maghold=0 fall=1
meas ac pm_hold find phasehold at=fc_hold
echo "f_cross = $&fc_hold"
echo "phase_margin = $&pm_hold"
.endc
.end
