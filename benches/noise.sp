bleska_holdamp held-output noise, track and hold connections plus sampled kt/c

* ngspice has no periodic noise analysis, so the held noise is an estimate from
* .noise. The track term is the amplifier's share of the sampled value's noise
* over all frequencies, the hold term the noise at out during hold. The band
* starts at 10 khz because the autozero cancels slower noise. The post script
* sums each device's share from the prints.

* supply and input
vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vin vin 0 dc 0.24 ac 0

* a bias block for each amplifier
ireft 0 ireft 1u
xbiast ireft en ibiast vcmt vdd vss bleska_bias
irefh 0 irefh 1u
xbiash irefh en ibiash vcmh vdd vss bleska_bias

* track: phi1 and phi1e high, phi2 low, the track capacitor in place of the array
* Without clocks the input switch's gate rests near vdd, not at vin + vdd.
xtrack yt xt outt ibiast vcmt en vdd vss bleska_holdamp
xcapt at xt yt outt vcmt vdd vss vdd vss vss vdd vdd vss bleska_holdcap
xswitcht vint at vdd vss vdd vss bleska_switch
rsourcet vin vint 1k

* sampled value
* The autozero and reference switches open together and freeze x - a and y.
* In hold the amplifier takes x back to y, so out moves by a + (y - x), the
* x side raised by the charge that the parasitic of x (0.15 pF) shares.
bsample sample 0 v = v(at) + (v(yt) - v(xt))*(3.0 + 0.15)/3.0

* hold: phi2 high, phi1 and phi1e low, the array on out
* x and y float on their capacitors, so noiseless 1 gohm paths give them an operating point.
xhold yh xh outh ibiash vcmh en vdd vss bleska_holdamp
xcaph ah xh yh outh vcmh vss vdd vss vdd vdd vss vdd vss bleska_holdcap
xswitchh vinh ah vss vdd vdd vss bleska_switch
rsourceh vin vinh 1k
xarrayh outh vss cap_cmim w=36.5u l=36.5u
rdcxh outh xh 1g noisy=0
rdcyh vcmh yh 1g noisy=0

* kt/c of the hold and reference capacitors, read from a resistor at the circuit temperature
rsampleh kth 0 1k
xcapkth kth 0 cap_cmim w=44.7u l=44.7u
rsampler ktr 0 1k
xcapktr ktr 0 cap_cmim w=44.7u l=44.7u

.control
set num_threads=1
noise v(sample) vin dec 20 10k 10g 1
print all > noise_track.txt
noise v(outh) vin dec 20 10k 10g 1
print all > noise_hold.txt
noise v(kth) vin dec 20 1 100g
print onoise_total > noise_holdcap.txt
noise v(ktr) vin dec 20 1 100g
print onoise_total > noise_reference.txt
.endc
.end
