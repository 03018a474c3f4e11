Design notes
============

Failures met while the first circuit was built, with their cause and the fix
that was taken. Figures are from the schematic.

Voltage budget
--------------

The node voltages below are from the schematic of the landed amplifier,
``tclsh scripts/simulate.tcl benches/blocks/holdamp_budget.sp CORNER``, with
inp on the real vcm and the open loop set so that out sits at a span end. The
peak rows have one input device carrying the whole boosted tail.

.. list-table::
   :header-rows: 1

   * - stack
     - slow_cold (1.08 V, -40 C)
     - fast_hot (1.32 V, 85 C)
   * - vcm
     - 0.469 V
     - 0.573 V
   * - tail and boost devices, idle
     - 0.200 V
     - 0.526 V
   * - tail and boost devices, peak with the input at vcm
     - 0.131 V
     - 0.387 V
   * - output NMOS at out = 0.24 V, bottom and cascode
     - 0.097 and 0.143 V
     - 0.186 and 0.054 V
   * - output PMOS at out = 0.84 V, bottom and cascode
     - 0.137 and 0.103 V
     - 0.348 and 0.132 V
   * - load diode stack, bottom and cascode
     - 0.100 and 0.217 V
     - 0.146 and 0.012 V

At slow_cold every stack is in saturation, but only just. The tail and boost
devices keep 0.13 V at the peak against a saturation voltage near 0.11 V, and
the NMOS output stack has 0.24 V for two devices, so its output conductance
sets the gain over the whole span. At fast_hot vbn falls only from 0.427 to
0.338 V while the weak-inversion gate voltage of the bottom devices falls
further, so the cascode sources sit at 0.15 to 0.19 V. The output NMOS
cascode then has 54 mV at out = 0.24 V and the load cascodes 12 mV, both in
triode. This is the 36 dB of open-loop gain at fast_hot and the high local
boost ratio near balance. A fixed vbn cannot serve both corners. The cascode
bias must be a replica of the bottom device and cascode at the same current
density, and 66 dB in 0.24 V needs a regulated NMOS cascode.

Noise budget
   The held noise at 85 C is the quadrature sum of the amplifier noise
   sampled in track, the amplifier noise at out in hold, and the kT/C of the
   hold and reference capacitors (44 uV each). Each amplifier term follows
   about 10 kT/(C + C0) of the capacitance on out, so it falls only as the
   square root of that capacitance. The figures at the real loads, with the
   converter array switched and the track-only capacitor in place, are in
   the design review table (D9 to D11).

Hold amplifier
--------------

Idle margin under 60 deg at fast_hot on the extracted core
   The whole CI run on the extracted core read an idle margin of 59.3 deg in
   the hold connection at fast_hot, against 62.4 deg on the schematic
   (``signoff sim signoff/bleska.toml stability --corner fast_hot``, with and
   without ``--schematic``). The extracted wires and junctions add about 85 fF
   on pgate and 45 to 50 fF on left and right, and lower the mirror poles,
   which sit a few times above the 4.3 MHz crossover. A larger noise
   capacitor lowers the crossover instead: 1.2 pF gave 60.5 deg and 1.5 pF
   62.2 deg, but 1.5 pF left the first sample after ready 0.392 mV off at
   slow_hot. The four pmos devices on pgate (diode, output and both sense
   copies) went from 40/1 um to 20/1 um, the gate area of the nmos mirrors,
   which halves the gate load of pgate: 65.3 deg on the schematic and
   62.2 deg extracted at fast_hot, and the first sample after ready settles
   to 0.264 mV at slow_hot (extracted). Halving the nmos mirrors instead gave
   65.1 deg on the schematic; it was not taken, because it would leave the
   sense copies of i_l with half the area of those of i_r.

Sense copies offset at balance
   Uncascoded 1:1 sense copies at the rectifier nodes differed by 17% at
   balance, so both rectifiers conducted and the idle tail rose to 11.6 uA.
   The copies were cascoded like the loads, and a common-gate device now sits
   between each rectifier node and its diode so that the copies stay saturated
   through the zero crossing.

Output copies in triode under boost
   With the cascode bias fixed at idle current, the output copies left
   saturation at 50 uA, so the port currents under-read the tail and one
   direction of the loop gain read low. The cascode bias current now follows
   the boost through small copies of the rectifier diodes.

Rectifier thresholds moved with headroom
   Sense copies whose drains sat at a diode voltage had no headroom for their
   cascodes, which shifted the threshold of each rectifier. Two more gate
   biases (vbn2 a Vgs above vbn, vbp2 a Vsg below vbp) are taken from stacked
   diodes that carry no extra current.

Power-down leakage through the mirrors
   At fast_hot, long-channel sg13_lv NMOS leak about 8.4 nA/um at Vgs = 0
   (L = 2 um) against 1.9 nA/um at L = 0.13 um, because of the reverse
   short-channel effect. The PMOS clamps that hold the diode nodes at vdd fed
   that leak through the NMOS mirrors, 177 nA in all. Every NMOS mirror device
   now sits on its own short footer that opens in power-down, equal in each
   mirror so that the mirrors stay 1:1, which gave 44 nA. Series PMOS breaks
   at the diode nodes were tried first and cost loop gain and peak current.

Cascode bias recovered slowly
   The cascode bias lines ran at 1 uA through low W/L diodes, with about
   1 pF of cascode gates on each. Every step of out coupled into them, and
   their slow recovery moved the amplifier offset between the sampling edge
   and the read 400 ns later: 0.45 mV at fast_hot in the hold bench, and the
   bias lines settled only 5 ns before ready at fast_hot. The bias legs now
   run at 4 uA with four times the width, at the same current density.

Boost decayed slowly near balance
   As the pair approaches balance the rectifier diodes fall into deep weak
   inversion, so the last part of the boost current decays slowly and the
   amplifier state at a sampling edge depends on the cycle before. A fixed
   0.6 uA bleed in each rectifier diode keeps them in a faster region. The
   first bleed took its gate from the cascode bias, which follows the boost,
   so the bleed grew with the boost and the loop gain read 1.02 at tt; the
   bleed now has its own reference. The tail was cut from eight to seven
   reference units to hold the idle tail near 8 uA. The boosted phase margin
   at slow_cold rose from 43.9 to 47.5 degrees with the bleed.

First sample after ready at slow_hot
   With the extracted core the first held sample after ready read 0.47 mV
   off its settled value at slow_hot (``signoff sim``, wakeup), against
   0.3 mV. The amplifier charges out from zero at wake-up under full boost,
   and the second rectifier was still decaying when the first hold began. A
   1 uA bleed in place of 0.6 uA gave 0.377 mV on the schematic and would
   push the idle tail towards 10 uA, so it was not kept. The sequencer now
   counts 29 converter clocks in place of 25, which gave 0.287 mV on the
   schematic and 0.271 mV with the extracted core at slow_hot; ready comes
   1.88 us after en in the wake-up bench and 1.94 us at the latest clock
   phase in the sequencer's own run, within the 2 us of the wakeup row.

Held noise over 150 uV at 85 C
   Held noise was 149 to 167 uV at 85 C against 150 uV, worst at fast_hot,
   with the amplifier's hold term the largest. Three changes were simulated
   on the first amplifier. The I_R mirror in strong inversion (2/4 um) gave
   161 uV at fast_hot but the pair no longer switched fully under boost. A
   2 pF noise capacitor on out gave 141 uV at tt and 150.1 uV at fast_hot,
   and it slowed the track settling, so the first sample after ready at
   slow_hot moved from 0.32 to 0.53 mV off its settled value. A 2.5 pF noise
   capacitor alone gave 153 uV. None was kept.

   After the change of the boost rectifiers below, the idle margin at
   fast_hot was 72 instead of 65 degrees, and the noise capacitor was tried
   again together with the track capacitor, which loads out in track only
   (``signoff sim`` of noise and wakeup at fast_hot and slow_hot, extracted
   core). A 2.2 pF noise capacitor with the 2 pF track capacitor gave
   145.4 uV but a first sample after ready 0.39 mV off at slow_hot, because
   out then carried 4.2 pF in track. With the track capacitor cut so that out
   carries about 3.3 pF in track, 2.0 and 1.0 pF gave 151.2 uV, 2.2 and
   1.0 pF 148.7 uV, 2.5 and 0.8 pF 146.0 uV with the first sample 0.17 mV
   off, and 2.8 and 0.5 pF 143.9 uV but a settling error of 0.311 mV at
   slow_hot. The noise capacitor is now 2.5 pF and the track capacitor
   0.8 pF: 130.7 to 146.0 uV at the four corners, settling 0.230 mV and the
   first sample after ready 0.178 mV. The CI run of 0e3d12f gives 130.5 to
   145.9 uV.

Track capacitor left floating
   When the noise and track capacitors were resized, the track capacitor's
   switch was dropped from the hold capacitor block with the comment above
   it, so the track capacitor hung on a node of its own. Every row was still
   met, but out carried only the 2.5 pF noise capacitor in track, and the
   noise bench's operating point no longer converged by Newton steps.
   ngspice fell back to a transient operating point, which is far too short
   to charge x and y through their 1 gohm paths, so the hold connection sat
   with y at 0.04 V and read a hold term of 75 uV instead of 100 uV at
   fast_hot (``signoff sim`` of noise, and the sign-off's note on the
   transient fallback). A 1 tohm shunt on every node of the noise bench
   brought the operating point back, 149.4 uV at fast_hot, but the floating
   node was the cause. With the switch restored the operating point
   converges directly and the noise reads 145.9 uV at fast_hot, because the
   track capacitor lowers the noise sampled in track from 92.0 to 86.3 uV.
   The shunt was taken out again, so that the sign-off's note still flags a
   floating node.

Boost loop gain outside 0.75 to 1
   The landed amplifier read 0.672 to 1.062 over 40 seeds at the four
   corners (52 of 160 outside). Two causes were found from the device
   currents along the boost bench's sweep.

   The direction in which the input device at vcm carries the whole tail
   read 0.72 at slow_cold without mismatch. Its boost diode sat at a drain
   voltage of a Vsg, about 0.5 V, while the boost device at the tail had
   0.11 V, so the 17 of 20 units gave a current ratio of 0.73. The diode of
   that rectifier now sits below a replica of the input device (xrepa, gate
   on vcm, well on its own source, in a row of its own), which holds the
   diode's drain at the tail voltage of that direction. Diode and boost
   device then see the same Vsg and Vsd, in saturation or not, and the ratio
   stays 17/20. The other direction's tail sits a swing lower and keeps its
   headroom, so its diode needs no replica, and none loads inn.

   At fast_hot the other direction read up to 0.99 near balance without
   mismatch and over 1 in ten seeds. Its rectifier turned the current
   i_r - i_l around in an nmos mirror (xdiodeb to xturnb) whose diode ran
   near zero current at balance, with 40 mV across it against 0.39 V across
   its copy, so the copy read up to a third high there. The rectifier now
   takes a pmos copy of i_l from its own diode (xcopyl, xpdiodel) and an
   nmos copy of i_r, as the first rectifier does with the currents
   exchanged, and its common-gate device passes the difference straight to
   the boost diode. Both directions now carry the same chain, and no mirror
   of the boost path runs at zero current.

   The replica took three tries. With its gate on inp and its well on the
   tail, the power-down clamp that takes diodea to vdd forward-biased its
   drain into the tail's well, and the macro drew 47 uA in power-down at
   fast_hot. With its well on vdd, its gate, at 0.58 V below its channel in
   idle, leaked 0.48 nA into the floating inp at fast_hot, and a 3 us hold
   drifted by 0.45 mV. The gate went to vcm, a new port of the amplifier,
   which the bias block drives. The body effect of the vdd well then held
   dropa 5.7 mV above the tail, which left the boost device 50 mV at
   slow_cold and raised that direction's ratio to 0.94 with a 70 uA peak
   tail. The well is now on dropa itself, and the ratio stays at 0.85.

   The replica's gate capacitance on vcm slowed vcm's settling after
   bias_en, and the first sample after ready read 0.329 mV off at slow_hot.
   The divider units went from 22 to 20 um (about 4.9 uA at 1.2 V), which
   gave 0.254 mV.

   The earlier attempts are kept for their findings. A doubled input pair
   with four-times boost mirrors at 69/80 gave 0.745 to 0.806 over 40 seeds
   but cut the boosted margin to 39.6 degrees at fast_hot and raised the
   power-down current to 109 nA. Wider boost mirrors and diodes made the
   other direction worse (0.43). The bleeds of the rectifier diodes left the
   weak direction at 0.73. A 0.6 uA bleed into xdiodeb, before the mirror
   was removed, took the fast_hot peak from 0.99 to 0.95 only.

   With both changes, the replica's gate on inp and its well on the tail,
   the schematic read 0.823 to 0.888 at the four corners without mismatch
   and 0.788 to 0.878 over 40 seeds at each corner, the highest local ratio
   of any seed being 0.932 (``signoff sim`` of boost, schematic). The idle
   margin in the hold connection rose from 65 to 72 degrees at fast_hot,
   because pgate lost one gate. With the final replica the extracted core
   reads 0.823 to 0.887 at the four corners without mismatch, and the CI run
   of 0e3d12f gives 0.789 to 0.878 over 40 seeds at each corner, with the
   planted fault boost_mirror_runaway caught.

Spur-free range of a 490 kHz sine under 66 dB
   The held samples of a full-scale 490 kHz sine reach 56.0 dB on the model
   and 52.0 dB on the transistors at tt in the CI run of 21273c6 (55.9 and
   53.1 dB in the CI run of 0e3d12f), both under the 66 dB of the stretch
   rows. In track the amplifier carries the hold capacitor's current, up to
   2.8 uA, and x moves with it. The boost raises the tail
   roughly as A times that current, which compresses the x error
   (e3 = -8.3e13 V/A^3 against about +4.5e13 for the plain pair), and the
   third harmonic of the sampled error sets the range. Three attempts were
   simulated on the schematic of the amplifier as it stood before the
   rectifier change above, each with a track-phase input (phi1) on the
   amplifier and a 1 uA ramp on 0.3 pF that cuts the boost about 200 ns
   into track, once the step at the start of track has slewed. Cutting it
   for the whole track left x 3.8 mV off at 400 ns and a settling error of
   0.733 mV. Figures are at tt (``signoff sim`` of model and track, then
   hold, supply, stability and boost without mismatch).

   1. The cut with two reference units of tail in its place: 61.9 dB on the
      model and 65.9 dB on transistors, now expansive (e3 = +4.3e13).
   2. Six units of tail in track: 72.3 and 75.4 dB, but 58.2 uA of active
      current and a release of 31 %, since the release is read against the
      track current.
   3. 1.25 units of tail in track and 4 of the 17 units of each boost
      mirror left connected, so the remaining boost cancels the pair's
      expansion: 69.5 and 68.9 dB at tt, 71.0 and 69.8 dB at slow_cold,
      with every other row run at tt met. At fast_hot every attempt stays
      near 60 dB on a second harmonic of the held error that the amplifier
      had before.

   None was built into the drawn core. The third needs a new port, a timer
   with a capacitor in the core and series switches at the boost devices,
   which take part of the 0.1 V that the boost devices keep at slow_cold,
   where the replica of the rectifier change above now holds the loop gain.
   Both rows stay printed as missed.

Attempts on the open-loop gain
   Three output stacks were simulated on the schematic along the voltage
   budget, with the boost bench read at the real vcm and the stability bench
   as it stood. None was kept, and the drawn core is the landed amplifier.

   1. Cascodes biased from a replica of the bottom device and cascode at the
      same current density, not regulated: about 45 dB at tt, because a
      plain stack in 0.24 V has too little output resistance.
   2. Regulated NMOS and PMOS output cascodes (a source follower and a
      common-source gain device each), with the replica foot held at the
      regulated level by a slow auxiliary loop: 69 to 75 dB at every corner
      and a boost loop gain of 0.82 to 0.83 at tt, slow_cold and slow_hot,
      but a local ratio of 1.023 at fast_hot and an idle phase margin of
      43 degrees at slow_cold. The slow loops on vbn and vbp made the
      doublet; with them bypassed the hold margin rose to 65 degrees.
   3. The same regulated cascodes with a bias stack whose foot copies the
      regulator, so that vbn needs no loop, and boost diodes whose drains
      follow the tail through a replica of the input device: 65.9 dB at
      slow_cold and 70.5 dB at fast_hot, idle margins of 74 and 75 degrees,
      but the stability bench's DC step drove the tail to 194 uA at
      slow_cold (25 times the idle tail), where the boosted margin was -11
      degrees, and the amplifier drew 38 to 43 uA against 35 uA.

   The gain needs the regulated stack, and the regulated stack needs the
   boost clamp of the design review's D12 before its boosted margin holds.
   Both together were not finished, so the row stays pending with the
   landed figure.

Idle tail over 10 uA with the real vcm
   On its bias block and at the real vcm the boost bench read an idle tail
   of 10.07 uA at fast_hot, where the second rectifier already conducts at
   balance and the conducting rectifier adds to the tail. The tail was cut
   from seven to six reference units, which gives 7.1 uA at slow_cold and
   8.9 uA at fast_hot.

Boost kick smaller than full scale
   With the amplifier in its real hold connection out tracks near vcm, so a
   hold moves it by vin - vcm only, 0.23 V down at the slow corners, and the
   sink kick read a peak ratio of 3.72 at slow_hot. The converter array then
   joins with its plate at the previous sample and makes the full-scale
   kick, which the bench left out because its array was fixed on out. The
   array is now switched there as in the whole circuit, and slow_hot reads
   5.44.

Phase edges read as boost
   With the extracted core every phase edge charged the amplifier's output
   node in about 50 ps, and that spike read as a peak ratio of 9.2. The
   peak is now taken from the output current averaged over 2 ns.

Release read on the phase edges
   The tail before a kick was the mean of the samples in the 100 ns before
   the flip phase, which took in the spikes of the phases that lead it, on
   dense time steps. The mean is now weighted by time and ends 20 ns before
   the kick.

Operating point of the boost bench at slow_cold
   With the array behind an open gate and the clock generator unpowered,
   gmin and source stepping failed at slow_cold and ngspice ran a transient
   at every point of the sweep. A 1 Tohm path to ground on every node
   (``rshunt``) lets the operating point converge.

Stability deck lost its vectors
   Vectors made in one plot were gone after the next analysis. One pair of
   Tian runs now serves all three loops, and vectors are named through
   ``$curplot``.

Noise spectrum in another plot
   ``onoise_spectrum`` lives in a different plot from ``onoise_total``. The
   deck keeps both plot names.

Boosted ibias short of the peak
   Once ibias came from a bias block, an iref raised by the tail ratio gave
   an ibias about 9% under the ratio times the idle ibias at fast_hot,
   because the block's copy does not scale exactly with its input. The
   stability deck reads each ibias through a 0 V source and corrects iref
   once, which brings the boosted ibias within 0.3% of its target. Scalars
   that must outlive an analysis are carried in shell variables.

Operating point lost at slow_cold
   With the real hold capacitor block the nodes behind its open switches,
   such as the track capacitor in hold, leak almost nothing at -40 C. The
   stability deck's operating point failed there, ngspice fell back to a
   transient at every step of the dc sweeps, and the fallback ended long
   before x and y had charged through their 1 Gohm paths, so the hold loop
   read a dc loop gain of -2.5 dB. A 1 Tohm shunt on every node (rshunt)
   gives a true operating point, and the deck takes about 60 s at slow_cold.

Per-device noise of the kit's models
   With the kit's OSDI models ngspice prints a total under each bare
   instance name beside its generators, and that total holds another
   generator's value: 2.2 mV for the autozero switch, against 98 uV for the
   whole sampled value at fast_hot. The noise post script sums each device's
   generators alone, and fails when they do not add up to the printed total
   within 2% in power.

vcm noise reaches the track sample
   On the real connection the sampled value a + (y - x) keeps 26 uV of the
   vcm divider's noise at fast_hot. x follows y only within the amplifier's
   loop (crossover 2.9 MHz), while y is filtered by the divider's 65 kOhm
   and the 3 pF reference capacitor to about 0.8 MHz, so the two do not
   cancel. Switches, source and divider together give 41 uV in the sample,
   inside the 62 uV of the two kT/C terms, so the track term counts the
   amplifier alone and the rest is printed beside it.

Drawn core
----------

Via1 on the narrowest devices
   The 0.3 um NMOS have contact columns only 0.16 um tall, so a Via1 with
   its Metal1 endcaps does not fit on them. A Metal1 pad around the via gave
   islands under the minimum area (M1.d) and spacing errors (M1.b) next to
   the gate contact. The Metal1 of such a column now runs 0.25 um below the
   diffusion, and the via is placed in that extension.

Slow benches on the extracted core
   Magic extracts every finger as a device of its own, so the core came back
   with 284 transistors against 78 in the schematic, and the hold bench took
   more than 7 CPU minutes at tt. The project now extracts the core itself
   (``scripts/extract_holdamp.tcl``), with parallel fingers merged into one
   device with m and junction areas shared over the fingers, and gives that
   netlist to the sign-off, which checks it against the schematic and
   Magic's capacitance. The core has 72 devices and the hold bench takes
   about 4 CPU minutes at tt.

Inner nets without names
   The merged extraction named inner nets after their shapes, so benches
   that probe vbn and vbp could not find them. Every inner net is now
   labelled on its Metal3 track.

Metal3 island under the minimum area
   With the shorter pmos mirror row the trunks moved, and one Metal3 track was
   left 0.29 um long between vias at one place, under the 0.144 um2 minimum
   area (M3.d), so Magic refused the layout. A track shorter than 0.75 um is
   now stretched about its middle; tracks at one height carry one net, so the
   stretch meets no other track.

Planted faults that the CI run could not judge
   In the first whole run on the extracted core the faults check failed on
   both planted faults. make echoed the recipe line of ``make rules``, which
   holds the message that marks a violation, so the output without the fault
   already carried it; the line is now silent (``@``). The patch of
   ``boost_mirror_runaway`` no longer applied to the layout script, whose
   bias row had changed since the patch was written; its context was made
   again from the current script.

Layout rules as a bench
   In the drawn core's configuration, of kind analog, a command bench must
   name its cell, and the sign-off voids the figures of a command that does
   not read the extracted netlist (``signoff sim`` of the rule script there),
   so the rule counts stood as ``make rules`` and a pending row that blamed
   the tool. In the whole-circuit configuration a command bench with no
   corners needs no cell, so the rule counts are now the rows latchup_ties
   and wide_metal_spacing there, and the planted fault
   tie_strips_at_row_ends fails latchup_ties.

Extraction that changed with every build
   The CI run on the tree of 23db84e failed where a clean clone of the same
   tree had passed on the same machine: one boost run of 160, fast_hot
   sample 18, stopped with "timestep too small" at 0.502 us. Magic wrote the
   core's coupling capacitors in another order, with their nets swapped, on
   every extraction (30 extractions of one layout gave 30 files), so each
   build gave the benches another matrix order and other rounding;
   transfer_inl read 0.290658 mV in the clean clone and 0.290654 mV in CI.
   Six of those extractions, each run with the 40 fast_hot boost samples,
   failed once in 240 runs, in the same way. In the failing run the input
   switch's gate and steer nodes, the cross-coupled pair that cuts the boost
   path, turn over 2 ns into the hold. At a 0.25 ns step Newton swung on
   them by up to 0.26 V, then diverged to kilovolts; a transistor model
   returned NaN there, and every retry at a shorter step began from NaN
   values, down to 6.25e-21 s. The extraction script now writes the
   capacitors in one order (zeros dropped, pairs merged, rounded to 0.1 aF,
   sorted by net names), and 30 further extractions gave one file, so a
   build on a clean clone repeats the netlist of any other. The divergence
   itself is not removed: with another netlist or on another machine, a run
   that meets it still fails.

Input switch, hold capacitor, clock generator and bias
-----------------------------------------------------

Gate-discharge stack overstressed
   The bootstrapped gate discharged through its protect device while the
   middle node fell to 0 V, which put 1.52 V across a device at slow_cold. A
   PMOS now holds the middle node at vdd in track, and a strong bottom-plate
   reset pulls the gate down to about vdd through the boost path before a
   weaker gate reset finishes the discharge.

Bootstrap crowbar at slow_cold
   The weak pull-up of the steering node left the boost path on for 25 ns
   into hold, so 55 uA ran from vdd through the recharge PMOS into the gate
   reset, and the bootstrap drew 1.85 uA against 0.26 uA at tt. The pull-up
   and the start device were widened, which gave 0.22 uA.

Wide single fingers
   A transmission gate drawn as 40 um and 80 um single fingers read 123 kOhm
   at 0.7 V, which does not fit a sweep of narrower devices. Fingers are now
   10 um at most. Narrow 4 um fingers conducted about 40% worse at mid-span
   at slow_cold, so the flip switch uses 10 um fingers.

Non-overlap gap spread
   The first clock generator gave gaps of 2.2 to 5.0 ns across corners,
   because the NOR inputs switched near vdd/4 on slow RC edges and the RC of
   a cap_cmim moves by about 21% across corners. Squaring inverters, a MOS
   gate capacitor whose charge above vdd/2 falls at the slow corners, and
   wider NOR pull-ups bring every gap within 2 to 4 ns.

Clock generator leakage
   Minimum-length PMOS leaks 4.3 nA/um at fast_hot against 1.0 nA/um at
   0.2 um, and the block leaked 50.7 nA against its 40 nA share. The PMOS
   that are off in power-down now have L = 0.2 um, giving 34.8 nA.

Operating point at slow_cold
   Gmin and source stepping both failed at slow_cold, in the clock generator
   alone and in the whole circuit. Every transient that starts the macro now
   starts from zero with ``uic``, which is also how the macro powers up.

ibias 22% high
   With L = 2 um the copy of the reference sat about 0.3 V above the diode.
   L = 8 um gives 1.03 to 1.11 uA over the corners.

Noise capacitor charge on vcm
   Precharged to vcm in track, the noise capacitor returned up to 0.4 pC to
   vcm at each track. With a 2 um precharge switch vcm was still 42 mV off
   at the sampling edge at slow_cold, and with a 10 um switch and a 4.4 uA
   divider it recovered sooner but was still moving when x and y were
   sampled. The OTA in track lagged the moving level, so the held value at
   tt was 3 to 5 mV off its settled value. The noise capacitor now stays on
   out in both phases, which keeps the charge off vcm, adds 1 pF to the
   track load and lowers the OTA noise sampled in track. The held value at
   tt is now 0.02 mV off its settled value.

Converter array and supply
--------------------------

Array joined before out had slewed
   With the switched array joined 40 ns into hold, out had reached only
   0.70 V of a 0.84 V step at slow_hot, and the 2 pF plate left at the
   previous sample (0.24 V) took x to 0.049 V, under the 0.05 V of
   x_headroom. Out reaches 0.836 V 58 ns into hold there, so the array now
   joins at 60 ns. The lowest x on the hold bench is then 0.116 V at
   slow_hot.

Reset plate off by 1.3 mV at fast_hot
   array_start read 1.29 mV at fast_hot with the extracted core (1.37 mV on
   the schematic) against 0.3 mV, while the slow corners met it. The track
   level before the reset hold was off, not the hold. The bench's array gate,
   40/80 um at minimum length, leaked 82 nA out of out with its plate reset
   to vss and 167 nA into it with the plate at vdd, while open at fast_hot,
   and in track the amplifier autozeroes with that current on out, through a
   closed-loop output resistance of about 1/gm. A gate of a tenth the size
   read 0.104 mV. The gate in every whole-circuit bench and in the boost bench
   is now sized as a converter sizes its sampling switch, for resistance and
   leakage: a 4/0.13 um NMOS and a 16/0.26 um PMOS, under 7.9 kOhm at slow_cold
   and under 7.1 nA at fast_hot (operating-point runs of the gates alone). The
   NMOS leaks more at 0.26 um than at 0.13 um in the kit's models, so it
   stays at minimum length. The pin table states the leakage the macro
   accepts.

x falls before the flip
   At fast_hot the lowest x on the hold bench is 0.056 to 0.060 V, where
   2 vcm - vin predicts 0.31 V. The floor is set in the non-overlap gap,
   before the flip switch closes. When phi1 falls the bootstrapped gate drops
   from 2.02 V, and its channel charge lands on plate a, which has only about
   0.2 pF to ground while x floats. In the step to 0.84 V plate a fell from
   0.839 V to 0.536 V within 0.15 ns and on to 0.386 V as the gate
   discharged, and x followed from 0.571 V to 0.128 V. phi2_b then fell
   ahead of phi2, and the flip PMOS coupled a further 66 mV down, so x
   reached 0.056 V at 3.5 ns. Once the flip switch conducted, x rose to
   0.291 V, the 2 vcm - vin level. The fall of x before the flip is 0.29 V
   for the same step at tt, and 0.18 V for a 0.24 V sample at fast_hot. The
   held value does not see it, since x is frozen before phi1 falls. This is
   not fixed. A half-size dummy on a driven by phi1_b, or phi2_b aligned with
   phi2, would cut it.

Reset plate read against a longer hold
   A first array_start compared the reset hold, which followed a 0.5 us
   hold, with a reference that followed a 3 us hold. At fast_hot the
   amplifier settles in track to an x 0.83 mV lower after the short hold,
   because the second rectifier's diode node is still decaying at the
   sampling edge (1.139 V against 1.143 V after the long hold). The bench
   read this as 0.9 and 1.3 mV of settling error. Every reset hold and its
   reference now follow a 0.5 us hold at the same level. The dependence of
   the held value on the length of the hold before it remains an amplifier
   property.

Supply ramp
   The supply was ramped from 0 V to 1.08 V over 5 us at slow_cold with en
   tied to it, and the first hold began 5 ns after ready::

      tclsh scripts/simulate.tcl benches/blocks/supply_ramp.sp slow_cold

   ready rose 4.90 us into the ramp with vdd at 1.06 V, and the first sample
   was 9.0 mV off its settled value, because vcm was still 32 mV short of its
   final level when the reference switch sampled it (schematic, run again
   after the count went to 29 clocks and after the pmos mirrors on pgate were
   halved, with the same figures; with 25 clocks ready rose at 1.00 V and the
   sample was 8.1 mV off). The sequencer does not watch the supply, so en may
   rise only once vdd is within 1.08 to 1.32 V.
   Note that the sequencer in d_cosim counts at any supply above its fixed
   0.65 V input threshold, so the run says nothing about kit flip-flops below
   1.08 V.

Corner crossings
----------------

Boosted margin thin with best-case capacitors
   At ss, 1.08 V and -40 C with best-case passives the boosted phase margin
   is 45.1 degrees against 45, and 47.1 degrees at slow_cold. The smaller
   hold, noise and array capacitors raise the boosted crossover from 14.1 to
   16.1 MHz. Not fixed, because more margin means compensating the amplifier
   again.

Output stacks out of saturation when hot
   The stability bench gives 36 to 38 dB of open-loop gain at out = 0.24 V
   at every 85 C corner, and 42.7 to 45.5 dB at 0.84 V at 1.08 V and 85 C,
   against 58 to 62 dB at slow_cold. At 85 C two weak-inversion devices need
   about 0.3 V to stay saturated, and each stack has 0.24 V at its end of
   the span. Not fixed. The held value at ff, 1.08 V and 85 C is 1.44 mV off
   its input.

Switch devices above vdd at the clock edges
   The switch stress bench finds a pair of terminals 16 to 44 mV above vdd
   at every corner, within a nanosecond of a clock edge. It is the overshoot
   of the logic edges, which the bench's own inverter output shows as well.
   Not fixed, since the transient rating of sg13_lv is not in the project.

Accurate sample and fair benches
--------------------------------

Figures in this section are from ``signoff sim signoff/bleska.toml BENCH
--corner CORNER`` on the extracted amplifier with the other blocks as
schematics, unless another run is named.

Current by block
   The supply bench simulates the routed sequencer as kit cells with the
   flow's wire capacitance and meters each block's supply in a copy of the
   top netlist that ``scripts/supply_meters.tcl`` writes into the deck. The
   mean over two 1 MS/s periods after ``ready``, in uA, at tt (``signoff
   sim`` of supply before the clock gate, and the CI run named in the README
   for the final circuit):

   .. list-table::
      :header-rows: 1

      * - block
        - landed, routed sequencer
        - final
      * - sequencer with its rail
        - 3.410
        - 0.223
      * - pin buffers and gates
        - 0.450
        - 0.477
      * - bias
        - 5.044
        - 5.044
      * - clock generator
        - 0.660
        - 0.674
      * - input switch
        - 0.240
        - 0.240
      * - hold capacitor block
        - 0.000
        - 0.000
      * - hold amplifier
        - 48.567
        - 51.787
      * - total
        - 58.370
        - 58.445

   Each change of this issue is in it. The clock gate saves 3.19 uA, the
   replica-biased cascode legs cost 3.22 uA in the amplifier, the fast start
   of ``vcm`` draws nothing once the wake-up is over, and the reference
   switch's dummy adds 13 nA to the clock generator's load. The boost
   sensing chain (about 14 uA) and the two cascode-bias legs (4 uA each) were
   not cut, so the 54 uA aim is missed by 4.4 uA, and the row keeps 1.55 uA
   (2.6%) to its limit. At fast_hot, where the row does not apply, the final
   circuit draws 62.75 uA, 54.25 uA of it in the amplifier (``signoff sim
   signoff/bleska.toml supply --corner fast_hot`` on 8c40f9f).

Array plate emptied at t = 0
   The wake-up, hold, offset, track, supply and model decks set the array
   plate with ``.ic`` under ``uic``. Every node then starts at 0 V, the array
   gate's inverter too, so its PMOS conducted at once and emptied the plate
   into ``vout``, and the first hold always began from a plate near ``vss``.
   An ideal switch in the fixture now holds the plate at ``plate_start``
   until ``plate_release``, before the first hold, and every post prints the
   plate at the first sampling edge (``plate_first_v``). The two model decks
   carry the same switch. No deck under ``benches/`` uses ``.ic`` now.

First sample after ready with a fair plate
   With the plate held at 0.84 V until the first 0.24 V sample and ``iref``
   starting with ``en``, the first sample at slow_hot was 0.391 mV off
   (0.088 mV for the reverse step), because ``vcm`` was still rising about
   2 mV/us when ready rose and the reference switch stored its slope. An
   ideal ``vcm`` behind 1 kOhm gave 0.116 mV, and a divider of half the
   resistance 0.188 mV for 4.9 uA more. The bias block now starts ``vcm``
   through a second divider of a third of the resistance, switched off about
   0.55 us after ``en`` by a timer whose edge is squared first. Without the
   squaring, the top switch opened nanoseconds before the bottom one and
   pulled ``vcm`` 23 mV down (0.69 mV). The wake-up deck runs two fresh
   transients, one for each step direction, since a second wake-up in the
   same transient read 12% better than a fresh one. The row takes the worse:
   0.268 mV at slow_hot, 0.152 mV at fast_hot, and ``vcm`` within 0.049 mV
   of its level at ready at every corner. The fast start adds about 15 nA
   of power-down current (182 nA at fast_hot) and no active current.

vcm still moving after a full-scale hold
   At the sampling edge of the track after a full-scale hold, ``vcm`` was
   0.13 to 0.39 mV off its settled level at the four corners and 0.61 mV at
   fast_hot_wcs. Meters on ``vcm`` at each block showed two causes. The
   reference switch leaves about 5 to 7 fC on each side when it opens, and
   takes its channel charge back from ``y`` and ``vcm`` together when track
   begins, which left 0.22 mV at the edge at slow_hot. The amplifier's
   ``vcm`` pin, the gate of the rectifier's replica device, draws or feeds
   8 to 26 fC while the rectifier fires in the first 100 ns of a track after
   a 0.84 V hold. Four attempts on the first cause, at slow_hot and fast_hot:

   1. A half-size dummy on phi1e_b: 0.130 and 0.330 mV, since phi1e_b rises
      while the switch is still closed.
   2. A half-size dummy on phi2: 0.077 and 0.271 mV.
   3. The same with the divider units 17 um long instead of 20 um (about
      0.9 uA more): 0.068 and 0.226 mV.
   4. A full-size dummy on phi2, which cancels the switch's charge exactly:
      0.103 and 0.193 mV, with the divider as it was.

   The fourth is built. It takes the first sample after ready at slow_hot
   from 0.268 to 0.115 mV. What is left comes from the amplifier's pin and
   changes sign with the corner (-0.279 mV at slow_cold, 0.193 mV at
   fast_hot), so the stretch row vcm_recovery stays missed. Between phi2
   falling and phi1e rising ``vcm`` is cut off for 2 to 4 ns and dips by up
   to 77 mV at slow_cold before ``y`` connects; no row sees it.

Attempts on the output stacks
   The stability bench now prints each output-stack device's drain-source
   and saturation voltage at the span ends. On the landed core at 85 C and
   out = 0.24 V the NMOS bottom device has 207 to 217 mV against a
   saturation voltage of 148 to 150 mV and its cascode 22 to 33 mV against
   134 to 139 mV, and at slow_hot and out = 0.84 V the PMOS cascode has
   27 mV against 135 mV. A plain stack needs about 0.29 V at 85 C and has
   0.24 V, and even saturated it gives 58 to 63 dB at mid-span.

   1. Cascode-bias legs as cascode replicas on a bottom device in triode
      with its gate on the cascode bias, plain cascodes (schematic, a probe
      deck of the open loop on the bias block): with a 4 um wide replica the
      lowest end-of-span gain was 52.8, 53.4, 45.6 and 44.4 dB at tt,
      slow_cold, slow_hot and fast_hot. Widening the old diodes instead took
      fast_hot to 45.5 dB and slow_cold down to 33 dB.
   2. The same legs at 2 uA with regulated output cascodes, a PMOS
      auxiliary pair holding sinkn at leftlow and an NMOS pair holding srcp
      at pdlow (extracted, 10,637 um2 drawn): 70.9 dB at fast_hot, 72.2 to
      78.8 dB at slow_cold, but 64.1 dB at 0.84 V at slow_hot. The stability
      bench emulates the boosted tail by raising ibias, which multiplied the
      auxiliary currents by about 7, and the PMOS auxiliary loop then peaked
      near the main crossover (boosted margin 20.4 degrees at slow_cold).
      With a 0.5 uA auxiliary tail the margin was 46.1 degrees, but the hold
      settling at slow_hot read 0.311 mV (0.302 mV with the legs back at
      4 uA, which took the active current at tt to 61.96 uA). The auxiliary
      loops at 0.5 to 1 uA are slow against the 30 ns closed-loop time
      constant. Reverted.
   3. The legs of the first attempt with the 4 uA of the landed legs and
      plain cascodes, drawn and extracted, with the NMOS triode replica swept
      (PMOS replica 16/4 um): the DC transfer's INL at slow_hot and fast_hot
      was 0.315 and 0.225 mV at 3 um, 0.296 and 0.153 mV at 4 um, and 0.343
      and 0.155 mV at 5 um, against 0.389 and 0.641 mV on the landed core.
      8 um put xsinkn in triode over the whole span (41.1 dB at slow_hot on
      the schematic). At 4 um and out = 0.24 V, xsinkn has 170 mV and xcasn
      69 mV at fast_hot (saturation voltages 150 and 135 mV), and the lowest
      gain is 44.4 dB at fast_hot and 53.2 dB at slow_cold. The active
      current at tt rose from 55.21 to 58.43 uA, all of it in the amplifier,
      although the idle tail did not rise, and the boost loop gain at
      slow_cold over 40 seeds fell from 0.789 to 0.771. This is built, since
      it halves the worst bow and keeps every binding row. Legs at 2 uA were
      not tried.

   With both stacks regulated, the operating point from scratch failed at
   slow_cold, and ngspice's fallback transient left x and y unsettled and
   read the hold loop at about -3 dB. The stability bench now takes the hold
   loops' DC point through 1e15 H inductors (at 1e9 H they resonated with the
   hold capacitors near 3 Hz) and sweeps the DC step outwards from balance.

Connected array current
   At 60 nA drawn or fed while connected, array_start read 0.548, 0.962 and
   0.735 mV at slow_cold, slow_hot and fast_hot. In hold the amplifier's
   closed-loop output resistance is 1/(gm x feedback factor), 8.6 to
   12.1 kOhm, and gm is set by the idle tail, which is at its row. The reset
   plate alone costs 0.236 mV at slow_hot, which leaves room for about
   2.8 nA there. The pin table states 2 nA and the bench runs at it both
   ways.

vmax warning of the divider resistors
   The kit's rppd model defaults ``vmax`` to 9.9e9 V, so its warning only
   fires on a diverging solver iteration. A 2e10 V source on one unit
   reproduces it, and no bench run of this issue printed it. The units carry
   at most 17 uA and 57 mV each, and the kit's Process Specification
   (section Rppd) gives a current density limit of 1.2 mA/um and no voltage
   rating.

Sequencer current after ready
   With the routed kit cells and the flow's wire capacitance in place of
   d_cosim, the supply bench read 58.37 uA at tt, of which the sequencer and
   its rail drew 3.41 uA while its flip-flops kept counting at 16 MHz. Its
   registers now run on a clock gated off once ``ready`` is set and opened
   again by a new ``en``, through the kit's clock-gating cell. The sequencer
   then draws 0.22 uA and the macro 55.21 uA at tt (61.20 uA at fast_hot).

DC transfer read at the end of each hold
   The hold bench takes 13 levels from 0.24 to 0.84 V in 50 mV steps in an
   order that jumps, at 1 MS/s, and reads each at the end of its hold. On
   the landed amplifier the endpoint-fit INL was 0.170, 0.108, 0.389 and
   0.641 mV at tt, slow_cold, slow_hot and fast_hot, the largest near 0.34 V
   at fast_hot, where the output cascodes run short. With the replica-biased
   cascode legs below it reads 0.160, 0.176, 0.291 and 0.150 mV in the CI run
   of 8c40f9f, 1 uV over the row at slow_hot.

Model's x error from a cubic fit
   The model's track error was a cubic through the track sweep from -4 to
   4 uA, while a 490 kHz sine draws at most 2.9 uA. The fit put the third
   harmonic at 0.50 mV where the sweep itself gives 0.75 mV, so the model
   read 55.9 dB at tt against 52.6 dB on the transistors. The model now
   interpolates the sweep at 17 points 0.5 uA apart, which reads 52.5 dB at
   tt. The 13 transfer levels of the model's hold path are read at the end of
   1 us holds, because the model adds its own settling: read at 480 ns they
   put the slow_hot agreement at 0.332 mV, and read settled at 0.202 mV.

CI time over its budget
   The CI run of 8c40f9f used 140.8 CPU minutes against 120 (README, bench
   table). The new figures ride in the transients that existed, but the
   13 transfer holds add 13 us to every hold run, the stability deck solves
   seven amplifiers at every DC point in both load states, and the wake-up
   deck runs two fresh transients. The boost runaway fault, which reran 160
   boost runs, now fails the row boost_tail_ratio on the stability bench
   (21.9 at tt and 25.6 at fast_hot against 6.8 and 7.6 without it, ``signoff
   sim`` of stability on a patched copy), so it reruns four. Not yet cut.

Sequencer
---------

Library named ``.so``
   vlnggen names its library after a source that ends in ``.v``, so the
   SystemVerilog sources gave a hidden file. The build script renames it and
   fails when no library was written.

Icarus rejected a bit-select of a function result
   ``advance(state)[0]`` passed Verilator and slang but not Icarus. The next
   state is now a named vector.

Yosys did not know the kit cells
   ``check -assert`` found the outputs undriven until the Liberty was read
   with ``read_liberty -lib`` before the design.

Yosys ``rename`` hidden by Tcl
   ``yosys -import`` leaves Tcl's own ``rename`` in place, so the script calls
   ``yosys rename``.

Constants taken for nets
   In Yosys's JSON the constants "0" and "1" look like net numbers 0 and 1.
   The netlist writer treats any bit below 2 as a constant and stops with an
   error, and a test covers it.

Counter leakage
   A binary counter leaked 236 nA at fast_hot. A five-bit shift-register
   counter brought the sequencer to 192 nA, which is still over its 60 nA
   share because each kit flip-flop leaks about 20 nA there. The macro read
   452 nA in power-down. The sequencer now sits on its own rail behind two
   series PMOS that are off while en is low, its clear is released a few ns
   after the rail comes up, and bias_en and ready are gated by en at the top
   level. The macro then read 279 nA.

Kit cell models in Icarus
   Icarus prints "sorry: ifnone with an edge-sensitive path is not supported"
   for 68 specify paths of the kit's cell models, and it ignores the specify
   blocks anyway without ``-gspecify``. The reset test needs no cell delays,
   so the netlist runs with zero delays and the messages stay in its build
   log.

Real-number model
-----------------

Figures in this section are from ``signoff sim signoff/bleska.toml model``
runs on the extracted core, unless a note names another run.

Held value not a number
   The first model runs gave nan on every hold. The cubic fit of x against
   the track current holds over the swept 4 uA, but at power-up the track
   current is hundreds of uA, and the fixed-point iteration for the current
   has a gain of e1/(r_source + ron), about 7, so it diverged. The current
   is now found by Newton steps on (r_source + ron) i + x_error(i) =
   vin - sampled, and x_error runs on straight outside the fitted span.

Static error taken from a first hold
   The hold-path deck first read its held errors on holds that followed a
   long track at the same level. The whole circuit's step-down hold then
   came out 0.27 mV away from the model at tt, because after a full-scale
   step the boosted tail takes microseconds to release and the held error
   carries some of it. Each stretched hold of the deck now follows a step of
   the input, as the converter's samples do, and the agreement at tt became
   0.051 mV.

Slew at the dc peak current
   With the slew current taken as the dc peak of the output sweep, the model
   was 22 mV from its settled value 100 ns into a step at slow_cold, where
   the transistors were 175 mV away. The boosted current needs 40 to 100 ns
   to build up through the rectifiers and diodes. The amplifier deck now
   steps x by 0.3 V each way with out held mid-span and reads the time to
   63% of the boost, and the model slews with the built-up current. The
   model then read 209 mV, and it still kicks at exactly 60 ns where the
   transistors' array gate takes a few ns more.

Operating points of the amplifier deck at slow_cold
   At -40 C the operating point of every dc sweep point fell back to a
   transient one, and one run had not finished after six minutes. The copy
   that reads the load with the amplifier off, and the copy that reads the
   hold capacitor with every switch open, left ibias, y, out and vcm on
   nothing but the 1 tohm shunts. Each now has 1 gohm to ground, and the
   deck takes 15 to 25 s at every corner.

First model fault not caught
   The planted model fault was first the tail mirror with two of its six
   units. The model then read 0.295 mV on its record at tt against the
   0.3 mV of model_settling, so the fault would have passed. The fault is
   now the tail mirror drawn as a copy of the reference diode, one unit,
   which reads 0.845 mV, and the model against the transistors 1.23 mV.

Boost bench at slow_cold
   Each of the three operating points of the boost bench at slow_cold went
   through gmin and source stepping to a transient operating point, so a run
   took 13.9 s against 6.8 s at fast_hot. With the shunts at 10 gohm instead
   of 1 tohm the run took 7.3 s, and the figures moved by 0.0002 in loop gain,
   2 nA in idle tail and 0.003 % in release (one seed, standalone ngspice on
   the CI run's deck). The 10 gohm move out by under 0.1 mV over the kick,
   which no figure of the bench reads.

Sequencer flow
--------------

Core smaller than the stock grid
   The stock power grid of the platform needs 53.6 um of core in each
   direction for its TopMetal straps, and smaller floorplans stopped the flow
   with PDN-0185. The die is 87.36 x 92.4 um with a core of 53.76 x 56.7 um,
   and the ring lies up to 16.5 um outside the core.

Fill cells missing from the routed Verilog
   The flow's own ``6_final.v`` leaves out the fill cells, which the
   power-down bench must see. ``flow/run.tcl`` writes the netlist again from
   the final database, types it out with ``scripts/cell_netlist.tcl``, and
   fails when the count of fill cells in the SPICE netlist differs from the
   database's.
