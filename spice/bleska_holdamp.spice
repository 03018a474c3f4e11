* bleska_holdamp: current-mirror ota with adaptive tail boost
.subckt bleska_holdamp inp inn out ibias vcm en vdd vss

* reference and tail
xref ibias ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ 1 ua reference diode, long l for tail matching
xtail tail ibias vdd vdd sg13_lv_pmos w=24u l=2u ng=6 $ six reference units, an idle tail of 7 to 9 ua with the rectifiers near balance

* input pair
xinl left inp tail tail sg13_lv_pmos w=40u l=0.5u ng=8 $ weak inversion for 100 us gm, short l keeps inn capacitance low
xinr right inn tail tail sg13_lv_pmos w=40u l=0.5u ng=8 $ matches xinl

* load diodes, cascoded so that every copy sees the same drain voltage
xloadl leftlow left footl vss sg13_lv_nmos w=10u l=2u ng=2 $ carries i_l, weak inversion so the output copy has headroom
xcasl left vbn leftlow vss sg13_lv_nmos w=20u l=0.5u ng=4 $ same cascode as every i_l copy
xloadr rightlow right footr vss sg13_lv_nmos w=10u l=2u ng=2 $ carries i_r, matches xloadl
xcasr right vbn rightlow vss sg13_lv_nmos w=20u l=0.5u ng=4 $ matches xcasl

* i_r turned into a pmos diode
xcopyr copylow right footc vss sg13_lv_nmos w=10u l=2u ng=2 $ 1:1 copy of i_r
xcascr pgate vbn copylow vss sg13_lv_nmos w=20u l=0.5u ng=4 $ matches xcasr
xpdiode pdlow pgate vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ same size as the output pmos; the gate area of the nmos mirrors, so the pole at pgate stays well above the hold crossover
xcaspd pgate vbp pdlow vdd sg13_lv_pmos w=40u l=0.5u ng=8 $ same cascode as every i_r copy

* output stacks
xsinkn sinkn left foots vss sg13_lv_nmos w=10u l=2u ng=2 $ 1:1 copy of i_l, sinks at out
xcasn out vbn sinkn vss sg13_lv_nmos w=20u l=0.5u ng=4 $ weak inversion cascode
xsrcp srcp pgate vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ 1:1 copy of i_r, sources at out
xcasp out vbp srcp vdd sg13_lv_pmos w=40u l=0.5u ng=8 $ weak inversion cascode

* rectifier for i_l above i_r
xsensepa senpa pgate vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ 1:1 sense copy of i_r
xcaspa nodea vbp senpa vdd sg13_lv_pmos w=40u l=0.5u ng=8 $ matches xcasp
xsensena senna left foota vss sg13_lv_nmos w=10u l=2u ng=2 $ 1:1 sense copy of i_l
xcasna nodea vbn senna vss sg13_lv_nmos w=20u l=0.5u ng=4 $ matches xcasn, keeps the copy offset low
xgatea diodea vbn2 nodea vss sg13_lv_nmos w=20u l=0.5u ng=4 $ common gate, passes only i_l - i_r, sized as xcasl
xdiodea dropa diodea vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20 $ 20 units
xrepa diodea vcm dropa dropa sg13_lv_pmos w=40u l=0.5u ng=8 $ replica of xinl with its well on its source as xinl's is, holds the diode drain at the tail voltage. gate on vcm, not on the floating inp, since it leaks up to 0.5 na
xboosta tail diodea vdd vdd sg13_lv_pmos w=34u l=0.5u ng=17 $ 17 of 20 units sets a = 0.85
xbleeda diodea bleed footba vss sg13_lv_nmos w=1.2u l=4u ng=1 $ 0.6 ua keeps the diode out of deep weak inversion, so the boost decays in tens of ns

* i_l turned into a pmos diode, as i_r is, so that both rectifiers see the same chain
xcopyl copyllow left footd vss sg13_lv_nmos w=10u l=2u ng=2 $ 1:1 copy of i_l
xcascl pgatel vbn copyllow vss sg13_lv_nmos w=20u l=0.5u ng=4 $ matches xcascr
xpdiodel pdllow pgatel vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ matches xpdiode
xcaspdl pgatel vbp pdllow vdd sg13_lv_pmos w=40u l=0.5u ng=8 $ matches xcaspd

* rectifier for i_r above i_l
xsensepb senpb pgatel vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ 1:1 sense copy of i_l
xcaspb nodeb vbp senpb vdd sg13_lv_pmos w=40u l=0.5u ng=8 $ matches xcaspa
xsensenb sennb right footb vss sg13_lv_nmos w=10u l=2u ng=2 $ 1:1 sense copy of i_r
xcasnb nodeb vbn sennb vss sg13_lv_nmos w=20u l=0.5u ng=4 $ matches xcasna
xgateb diodec vbn2 nodeb vss sg13_lv_nmos w=20u l=0.5u ng=4 $ common gate, passes only i_r - i_l, matches xgatea
xdiodec diodec diodec vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20 $ 20 units, matches xdiodea
xboostb tail diodec vdd vdd sg13_lv_pmos w=34u l=0.5u ng=17 $ 17 of 20 units sets a = 0.85
xbleedc diodec bleed footbc vss sg13_lv_nmos w=1.2u l=4u ng=1 $ matches xbleeda

* cascode bias
* Each leg is a replica of an output cascode on a triode bottom device, so
* that the short output stacks keep the same split between cascode and bottom
* device at every corner. A long-l diode leg left the cascodes in triode hot.
xbiasp1 vbn2 ibias vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ 4 ua, four reference units, so the bias lines recover from a step within 100 ns
xbiasa vbn2 diodea vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 $ 8 of 20 units, so vbn follows the boosted tail
xbiasc vbn2 diodec vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 $ 8 of 20 units, so vbn follows the boosted tail
xbiasn1 vbn vbn nbias vss sg13_lv_nmos w=20u l=0.5u ng=4 $ replica of xcasn at its idle current
xbiasn1b nbias vbn footn vss sg13_lv_nmos w=4u l=4u ng=1 $ triode, gate on vbn. 3u and 5u both raised the worst transfer inl
xbiasn1t vbn2 vbn2 vbn vss sg13_lv_nmos w=16u l=0.5u ng=4 $ lifts vbn2 about a vgs above vbn for the rectifier gates
xbiasn2 vbp2 vbn nbiasp vss sg13_lv_nmos w=20u l=0.5u ng=4 $ copy of the vbn leg for the pmos side
xbiasn2b nbiasp vbn footp vss sg13_lv_nmos w=4u l=4u ng=1 $ matches xbiasn1b
xbiasp2t vbp2 vbp2 vbp vdd sg13_lv_pmos w=32u l=0.5u ng=4 $ drops vbp2 about a vsg below vbp. no gate has used vbp2 since both rectifiers' common-gate devices became nmos; the device stays, because without it the vbp leg and vbp move
xbiasp2 vbp vbp pbias vdd sg13_lv_pmos w=40u l=0.5u ng=8 $ replica of xcasp at its idle current
xbiasp2b pbias vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=1 $ triode, as xbiasn1b

* bleed bias, fixed so that the bleeds do not follow the boost
xbleedref bleed ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ 1 ua copy of the reference
xbleeddiode bleed bleed footbr vss sg13_lv_nmos w=2u l=4u ng=1 $ 1 ua, 5/3 of each bleed device

* enable inverter
xenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum inverter
xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum inverter

* power-down footers
* every nmos mirror device sits on a short-l footer that opens in power-down, because the long-l
* devices leak about 8 na/um at vgs = 0 at fast_hot and the clamps to vdd would feed that leak.
* each device of a mirror has its own equal footer, so the equal drops keep the mirror 1:1.
xfootl footl en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ 10 mv at 45 ua, l = 0.13u leaks least per um
xfoots foots en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ matches xfootl
xfoota foota en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ matches xfootl
xfootb footb en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ matches xfootl
xfootr footr en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ matches xfootl
xfootc footc en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ matches xfootl
xfootd footd en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ matches xfootl
xfootn footn en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ matches xfootl
xfootp footp en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ matches xfootn
xfootba footba en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ opens the bleed in power-down
xfootbc footbc en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches xfootba
xfootbr footbr en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ matches xfootn

* power-down clamps
xclref ibias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds the reference gate at vdd, also with ibias floating
xclpd pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, gate nodes only
xclpdl pgatel en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, gate nodes only
xcla diodea en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, gate nodes only
xclc diodec en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, gate nodes only
xclvbp vbp2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, gate nodes only
xclleft left enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, gate nodes only
xclright right enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, gate nodes only
xclvbn vbn2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, gate nodes only
xclbleed bleed enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, gate nodes only
.ends bleska_holdamp
