Design review
=============

The plan was reviewed twice before the first circuit was built, by reading
and hand calculation only. The table keeps each finding that held for the
plan, its severity, the fix that was taken or the reason for none, and the run
that covers it. Findings that came out of the first simulations of the whole
circuit follow in a second table. Runs named here are ``signoff sim`` or
``signoff run`` on ``signoff/bleska.toml``, on the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Subtracting a replica of the quiescent branch current gives a fully
       switched tail of I0(1 - A/2)/(1 - A), and the loop-gain figure then
       reads A/(2 - A), 0.739 at A = 0.85.
     - high
     - The boost senses the rectified difference abs(I_L - I_R) through two
       rectifiers, each feeding the tail with ratio 17/20, so the tail is
       I0/(1 - A) and the loop has no gain at balance.
     - ``boost`` at four corners and 40 seeds (rows boost, boost_loop_gain).
       The nominal tt run reads 0.861 with the pair fully switched one way,
       within 0.02 of the designed 17/20, and 0.816 the other way, 0.034 low
       because the tail loses headroom when the input device at vcm carries
       it all. Row boost_loop_gain has since been met (Review of the boost
       rectifier change, R1).
   * - R2
     - A loop with A at or above 1 clips at its headroom and passes both boost
       rows with a ratio of 13 and a loop gain of 0.85.
     - high
     - A is read along DC sweeps with out held at 0 V and at vdd, so a runaway
       reads above 1, and the row boost_release bounds the tail 3 us after the
       kick.
     - The planted fault ``tests/faults/boost_mirror_runaway.patch`` (A about
       1.05) must fail boost_loop_gain in the faults check of ``signoff run``.
   * - R3
     - Eight weak-inversion OTA devices into 2.2 pF give 114 uV in hold, and
       the total reaches 150 to 160 uV against 150 uV.
     - high
     - 3 pF hold capacitor and a 1 pF noise capacitor on out. The noise
       capacitor now stays on out in track too (second table, S1), which also
       lowers the noise sampled in track.
     - ``noise`` at every corner at 85 C, printing the hold, track, hold
       capacitor, reference and total terms (row noise).
   * - R4
     - A 1 uA vcm source cannot be both quiet and settled for the first sample
       after ready.
     - high
     - The reference switch samples vcm onto 3 pF at y at the same instant as
       the autozero switch opens.
     - ``wakeup`` at every corner with the first hold 5 ns after ready (rows
       wakeup, wakeup_settling, startup).
   * - R5
     - The sequencer draws nothing in d_cosim, while its kit cells leak about
       120 to 150 nA at fast_hot.
     - high
     - The power-down bench simulates the sequencer as its Yosys netlist of
       kit cells at transistor level. Its flip-flops leaked 192 nA there, so
       the sequencer now sits on a rail that is cut in power-down (S2).
     - ``powerdown`` at fast_hot (row powerdown_current).
   * - R6
     - A reference current drawn from the measured supply reads 1000 nA, and
       an iref pin with no path in power-down floats.
     - medium
     - The macro current is read through a 0 V source in its own supply, iref
       comes from its own source returning through vss, and the input diode
       of the bias block stays connected in power-down.
     - ``powerdown`` at fast_hot.
   * - R7
     - A DC load left the pair unbalanced, so the boosted margin was read in a
       state the OTA never settles in.
     - medium
     - The boosted margin is read with the pair balanced and ibias raised
       until the tail equals the peak tail of the boost bench, found in the
       same deck.
     - ``stability`` at four corners (rows phase_margin_idle and
       phase_margin_boosted), and ``overshoot_mv`` of ``hold`` at slow_cold.
   * - R8
     - About 350 us of whole-circuit transient against a 30-minute aim, with
       no measured cost of a simulated microsecond.
     - medium
     - The offset bench starts with en high and takes one sample, and only the
       hold bench stretches its holds. The README gives the CPU time of each
       bench in CI and the cost of one simulated microsecond at tt.
     - The CI run named in the README.
   * - R9
     - Quarter-size sense copies spread A by about 0.07 at slow_cold.
     - medium
     - 1:1 sense copies, cascoded like the loads, and ``idle_tail_ua``
       printed for every seed (row idle_tail).
     - ``boost`` with 40 seeds at slow_cold.
   * - R10
     - In track the OTA carries about 5.2 pF, so the 0.1 mV point of x comes
       near 400 ns of a 490 ns track.
     - low
     - Track budget of 400 ns with the boost acting in track. With the noise
       capacitor on out the track load is about 6.2 pF.
     - ``hold`` at slow_hot, whose settled reference includes track settling.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A 490 kHz full-scale sine near mid-span drives 2.8 uA through the hold
       capacitor into x in track, which only the OTA can absorb, so x is about
       18 mV off balance when phi1e falls. The error grows less than linearly
       with slope because the tail boost rises with it, which gives a third
       harmonic near -53 dB.
     - high
     - Still open. The ``track`` bench holds a 490 kHz full-scale sine at
       twelve phases 30 degrees apart and resolves the held error into
       harmonics. At tt it gives 25 mV at the fundamental, a third harmonic of
       0.77 mV and 52.3 dB spur-free, which confirms the case. The suggested
       fix (x held by a low-impedance vcm in track) needs a vcm buffer and
       gives up the autozero, so it waits for its own review. Still open
       (T5 below).
     - Stretch row track_linearity on ``track``, now at four corners on nine
       phases, and the model's sfdr row.
   * - C2
     - Charge left on the converter's array, or a noise capacitor discharged
       to vss, pulls out down when the flip switch closes, and x then falls
       below vss for a 0.84 V sample.
     - high
     - The noise capacitor is never discharged; it stays on out. The pin
       table now states the array's connection time (60 to 400 ns into hold)
       and its starting voltage, and every whole-circuit bench switches it.
     - Row x_headroom on ``hold.x_min_v`` at every corner, and
       ``array_start`` with the plate reset to vss and vdd.
   * - C3
     - With the PMOS output cascode out of saturation at slow_cold and a 0.84
       V sample, the gain falls to 40 dB and the held value is 4 mV off, yet
       no row fails, because settling is judged against its own settled value
       and the offset bench samples only 0.54 V.
     - medium
     - Still open. The lowest open-loop gain over out from 0.24 to 0.84 V
       is printed by ``stability`` at every corner, with the output stacks'
       node voltages (T13 below). The hold bench's 13-level transfer now
       samples the whole span.
     - Row open_loop_gain on ``stability.gain_min_db`` at four corners, and
       row transfer_inl, both in the pending list.
   * - C4
     - The loop gain was the largest of the sweep, so a loop with A of 0.90
       in one direction and 0.60 in the other passed both limits.
     - medium
     - Each direction of imbalance is read where the pair is fully switched,
       and ``loop_gain`` is the largest ratio of the sweep where that exceeds
       1 and the smaller direction otherwise.
     - ``boost`` at four corners and 40 seeds, and the tests of
       ``scripts/measure/boost.tcl``. The smallest ratio just past I0/10 is
       still printed as ``loop_gain_small_min``. It reads the dead zone of the
       rectifiers rather than the loop gain, 0.73 at tt against 0.82 to 0.86
       fully switched, so it is not the row's figure.

Findings of the first simulations
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The noise capacitor, precharged to vcm in track, moved vcm by up to
       70 mV at each track. vcm recovered through its divider with a time
       constant near 300 ns, and the OTA in track lagged the moving level, so
       the held value at tt was 3 to 5 mV off its settled value.
     - high
     - The noise capacitor stays on out in both phases and its switches are
       gone. The settling error at tt fell from 5.0 mV to 0.02 mV.
     - ``hold`` at every corner (rows function_typical, function, settling).
   * - S2
     - Eight kit flip-flops of the sequencer leak about 20 nA each at
       fast_hot, 192 nA in all against a 60 nA share, and the macro read
       452 nA.
     - high
     - The sequencer has its own rail behind two series sg13_lv PMOS that are
       off while en is low. Its clear is released a few ns after the rail is
       up, and bias_en and ready are gated by en. The macro then read 279 nA.
     - ``powerdown`` at fast_hot.

Review of the first circuit
---------------------------

The first whole circuit was reviewed again from its simulations (Bleska
design review, section Review of the first circuit). Findings are added here
as their runs are made.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The boost, stability and noise benches fixed vcm at 0.45 V and stood
       in for the flip switch with an rppd resistor, while the bias block
       makes 0.435 vdd, so the amplifier was read in a circuit it never sees.
     - medium
     - Each amplifier takes ibias and vcm from its own bias block and sits in
       the hold capacitor block with static phases and the input switch. The
       converter array is on out in hold only, the track capacitor takes its
       place in track, and the sweeps are centred on vcm. The noise track
       term is the amplifier's share of a + (y - x) sampled in track.
     - ``stability`` and ``noise`` at tt, slow_cold, slow_hot and fast_hot,
       no mismatch (``signoff sim``, schematic). ``boost`` the same way, its
       kick through the clock generator, the input switch and the switched
       array. Figures before and after are in the tables below.
   * - D2
     - A converter array reset to vss and joined 10 ns into hold pulled x to
       -0.16 V at slow_hot.
     - high
     - The array joins 60 ns into hold, when out has slewed, and leaves at
       400 ns, which the pin table states. Every whole-circuit bench switches
       it through a kit transmission gate with its plate at the previous
       sample. The bench ``array_start`` resets the plate to vss and to vdd.
     - ``hold`` (row x_headroom) and ``array_start`` (row
       array_start_settling) at slow_cold, slow_hot and fast_hot.
   * - D3
     - The 0.5 um boost mirror keeps 0.12 V at slow_cold with the input at
       vcm carrying the whole tail, so A reads 0.69 to 0.76 there.
     - high
     - Not fixed. Boost diodes whose drains follow the tail through a replica
       of the input device were simulated (design notes, attempts on the
       open-loop gain, third attempt) and read 0.83 at tt, but they belong to
       the amplifier that was not kept.
     - ``boost`` at four corners and 40 seeds (row boost_loop_gain, met since
       the rectifier change).
   * - D4
     - The planted runaway fault can catch nothing while boost_loop_gain
       fails without it.
     - medium
     - Not fixed, since the row is missed. The fault now patches the drawn
       core as well as the schematic, because every whole-circuit bench
       simulates the extracted core.
     - The faults check of ``signoff run``. The fault is now aimed at the row
       boost_tail_ratio of the stability bench, which it fails at tt and
       fast_hot, so it reruns four short runs instead of 160 boost runs.
   * - D5
     - The offset row bounds the spread about the mean only.
     - low
     - CI prints the mean, sigma and abs(mean) + 3 sigma of the 40 offset
       runs at slow_cold beside the row, and the README gives both.
     - ``tclsh scripts/offset_stats.tcl`` after ``signoff run`` in CI.
   * - D6
     - ready can rise before the supply is in range.
     - medium
     - The pin table states that en may rise only once vdd is within 1.08 to
       1.32 V. One supply ramp at slow_cold is recorded in the design notes.
     - ``tclsh scripts/simulate.tcl benches/blocks/supply_ramp.sp slow_cold``.
   * - D7
     - The output NMOS cascode is in triode at fast_hot (36 dB), and no plain
       stack gives 66 dB in 0.24 V at slow_cold.
     - high
     - Not fixed. The voltage budget of every stack is in the design notes,
       and three regulated and replica-biased stacks were simulated there.
       The open_loop_gain row now runs at every corner.
     - ``stability`` at four corners (row open_loop_gain, pending).
   * - D8
     - The same vbn leaves the diode cascodes in triode at fast_hot, and the
       second rectifier conducts at balance.
     - high
     - Not fixed, for the reason of D7. The tail is cut from seven to six
       reference units, which keeps the idle tail under 10 uA at fast_hot
       with the real vcm, where the conducting rectifier adds to it.
     - ``boost`` at fast_hot, 40 seeds (rows idle_tail, boost_loop_gain).
   * - D9
     - The amplifier's mirrors set the noise.
     - medium
     - The noise bench prints each term and the largest devices of each at
       the real loads (D1). Six mirror devices give about 64% of the hold
       term at fast_hot.
     - ``noise`` at four corners (row noise, met since the noise capacitor
       change).
   * - D10
     - A switched array leaves out lighter in track.
     - high
     - A 2 pF track capacitor, switched by phi1e and charged from out by the
       amplifier, takes the array's place in track.
     - ``noise`` and ``hold`` at four corners.
   * - D11
     - The noise levers of the plan do not fit the headroom.
     - high
     - The noise row was met later (design notes, held noise over 150 uV at
       85 C), and the terms at the real loads are in the table below.
     - ``noise`` at four corners (row noise).
   * - D12
     - The boosted margin falls once the loop gain is restored.
     - high
     - No clamp, because the loop gain was not raised. The boosted margin is
       read at the peak tail of the stability bench, on the real flip
       switch, and on the extracted core in the drawn-core configuration.
     - ``stability`` at four corners (rows phase_margin_boosted and
       phase_margin_boosted_drawn).
   * - D13
     - x cannot stay above 0.05 V for a plate that starts at vss, and the
       lowest x at fast_hot (0.056 V) lies far under 2 vcm - vin.
     - medium
     - The array joins at 60 ns, so with the plate at the previous sample x
       stays above 0.05 V. The floor at fast_hot is set before the flip: the
       bootstrapped gate's charge lands on plate a when phi1 falls, and x,
       floating, follows it (design notes, x falls before the flip).
     - ``hold`` and ``array_start`` at slow_cold, slow_hot and fast_hot.

Figures of D1 for ``boost`` before and after the change, each as before /
after, nominal runs (``signoff sim``, no mismatch). Before, the amplifier was
the schematic with a tail of seven units, on a fixed array; after, it is the
extracted core with a tail of six units, and the array is switched through
the benches' 4/0.13 and 16/0.26 um gate, so the two differ in more than the
bench. The release after the change is read with a time-weighted mean that
ends 20 ns before the kick (design notes, release read on the phase edges).

.. list-table::
   :header-rows: 1

   * - corner
     - loop_gain
     - loop_gain_max
     - idle_tail_ua
     - peak_ratio
     - release_pct
   * - tt
     - 0.816 / 0.801
     - 0.899 / 0.898
     - 8.41 / 7.88
     - 6.19 / 6.24
     - 0.43 / 3.34
   * - slow_cold
     - 0.727 / 0.718
     - 0.819 / 0.817
     - 7.90 / 7.08
     - 6.09 / 5.70
     - 0.35 / 5.06
   * - slow_hot
     - 0.775 / 0.770
     - 0.904 / 0.909
     - 8.29 / 7.57
     - 5.56 / 5.70
     - 0.65 / 6.27
   * - fast_hot
     - 0.861 / 0.845
     - 0.994 / 0.990
     - 9.16 / 8.93
     - 5.40 / 5.86
     - 0.18 / 1.20

Figures of D1 for ``stability`` and ``noise``, each as before / after. Before,
the amplifier was the schematic in the first circuit's benches; after, it is the extracted
core with the 20/1 um pmos mirrors on pgate, from the CI run of ``.ci/run``
on a clean clone of commit c8ebf11 on 2026-12-25. Noise is
taken at 85 C at every corner, as its row asks, so slow_cold and slow_hot
agree. The track term after the change counts the amplifier alone. The rest
of the sampled value (switches, source and vcm) read 37 to 41 uV in the
schematic runs before the mirror change, inside the two kT/C terms that stand
for it.

.. list-table::
   :header-rows: 1

   * - corner
     - pm_idle_deg
     - pm_boosted_deg
     - gain_min_db
     - held_uvrms
     - track_uvrms
     - hold_uvrms
   * - tt
     - 67.8 / 71.2
     - 52.2 / 61.9
     - 46.6 / 44.7
     - 157.4 / 152.1
     - 84.1 / 82.9
     - 119.1 / 112.9
   * - slow_cold
     - 67.4 / 71.4
     - 47.1 / 55.2
     - 58.3 / 58.3
     - 149.2 / 144.2
     - 79.8 / 78.7
     - 112.6 / 106.8
   * - slow_hot
     - 70.6 / 73.6
     - 57.3 / 63.8
     - 38.3 / 37.2
     - 149.2 / 144.2
     - 79.8 / 78.7
     - 112.6 / 106.8
   * - fast_hot
     - 60.8 / 62.2
     - 47.2 / 57.3
     - 36.0 / 34.7
     - 167.5 / 162.0
     - 89.5 / 88.1
     - 127.2 / 120.8

Review of the boost rectifier change
------------------------------------

The change of the boost rectifiers, the replica below the first rectifier's
diode, the amplifier's vcm port and the shorter divider units (design notes,
boost loop gain outside 0.75 to 1) was reviewed from its netlist, the plan
and runs made for the review: boost over 40 seeds at slow_cold and slow_hot
on the schematic, hold at four corners, wake-up and stability at slow_hot,
noise at fast_hot and slow_hot, and DC sweeps and operating points of the
boost bench's circuit with device currents. Supply, offset, power-down of
the whole circuit, boost seeds at tt and fast_hot, and stability at the
other corners were not run for the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the replica's well on vdd, its threshold at slow_cold was 7 mV
       above the input device's (Vsb 44 mV), so dropa sat 5.7 mV above the
       tail. Diode and boost device had 44 and 50 mV, both in triode, and
       the ratio rose from 0.848 to 0.939 along the sweep, with the tail
       50 mV under vdd and a DC peak tail of 69.8 uA. Over 40 seeds that
       direction read 0.891 to 0.909 at slow_cold and 0.907 to 0.921 at
       slow_hot against the plan's 0.76 to 0.94.
     - medium
     - The replica's well is on its own source, in a row of its own in the
       drawn core. That direction reads 0.835 at slow_cold and 0.840 at
       slow_hot without mismatch.
     - ``boost`` at four corners, 40 seeds (row boost_loop_gain).
   * - R2
     - With the new rectifier the hold settling at slow_hot reached
       0.284 mV on the schematic and 0.239 mV extracted, against 0.224 mV
       with the old turnaround and the replica. The 0.3 mV point came at
       about 381 ns extracted, where the plan budgets 120 ns of margin.
     - medium
     - Not located. With the replica's well on its source (R1) the extracted
       core reads 0.207 mV at slow_hot. The slow_hot settling against time
       is in the datasheet.
     - ``hold`` at four corners (rows settling, function).
   * - R3
     - The pmos copy of i_l for the second rectifier carries i_l at all
       times, 3.9 uA at tt, so boost sensing draws about 13.9 uA against the
       plan's 8 uA, and the divider 0.5 uA more. The active current is
       55.8 uA against 60 uA.
     - medium
     - Not fixed. The budget of the boost sensing is 14 uA, and the active
       current row holds with 4 uA to spare.
     - ``supply`` at tt (row active_current).

Review of the built brief
-------------------------

The landed design was reviewed again from outside (Bleska design review,
section Review of the built brief), with benches that the design had not yet
run. Each finding is kept below with what was done. Runs are ``signoff sim
signoff/bleska.toml BENCH --corner CORNER`` on the extracted amplifier with
the other blocks as schematics, or the CI run named in the README, and the
crossings are ``tclsh scripts/crossings.tcl BENCH CORNER`` (corner crossings
note).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - what was done
     - covered by
   * - T1
     - The wake-up bench's ``.ic`` on the array plate was emptied into
       ``vout`` at t = 0 under ``uic``, so every first hold began from a
       plate near ``vss``.
     - high
     - The fixture holds the plate through an ideal switch that opens before
       the first hold, and every post prints the plate at the first sampling
       edge. The wake-up deck runs two fresh transients, plate at 0.84 V with
       a 0.24 V first sample and the reverse, and the row takes the worse.
       ``vcm`` now starts through a fast divider for its first 0.55 us
       (design notes, first sample after ready with a fair plate).
     - ``wakeup`` at four corners (rows wakeup_settling, wakeup_vcm), and at
       the crossings.
   * - T2
     - The power-down row left out ``iref``, which the pin table required
       in power-down.
     - medium
     - ``iref`` starts and stops with ``en`` in every bench, as the pin
       table and the datasheet allow.
     - ``wakeup`` at four corners, ``powerdown`` at fast_hot.
   * - T3
     - The supply bench ran the sequencer through d_cosim, which draws no
       current.
     - high
     - The supply bench simulates the routed kit cells with the flow's wire
       capacitance and prints the current of every block. The sequencer's
       registers run on a clock gated off once ``ready`` is set.
     - ``supply`` at tt (row active_current), and a planted fault that opens
       the clock gate with ``en`` (row sequencer_bench).
   * - T4
     - The stability bench kept the array on ``out`` for the whole hold.
     - medium
     - Each phase-margin row takes the worse of the array open and the array
       connected through its switch, in one deck. The open array is the worse
       at every corner.
     - ``stability`` at four corners (rows phase_margin_idle,
       phase_margin_boosted).
   * - T5
     - The track phase stores a compressed error at 490 kHz (49.8 dB at
       fast_hot).
     - high
     - Not fixed. The row runs at four corners on nine phases and prints its
       largest harmonic. The boost cut through the boost diodes' gate clamps
       was not tried, and the earlier attempts stand.
     - ``track`` at four corners (stretch row track_linearity, pending).
   * - T6
     - The held value bows over the span at the hot corners.
     - high
     - The hold bench holds 13 levels in an order that jumps and prints the
       endpoint-fit INL. The bow follows the open-loop gain (T13). The
       cascode-bias legs are now cascode replicas on triode bottom devices,
       which took the worst INL from 0.641 mV (fast_hot) to 0.296 mV
       (slow_hot), still over the 0.29 mV of the row.
     - ``hold`` at four corners (row transfer_inl, pending).
   * - T7
     - The connected array's own current was not in the pin table.
     - medium
     - The pin table states 2 nA in either direction and the closed-loop
       output resistance, and ``array_start`` draws and feeds it. At 60 nA
       the row missed at every corner (design notes, connected array
       current).
     - ``array_start`` at slow_cold, slow_hot and fast_hot.
   * - T8
     - The model out of the box was not the datasheet's model.
     - medium
     - The defaults are written from the model bench at tt by
       ``scripts/model_defaults.tcl`` (``make model-defaults``). The static
       error comes from 13 transfer levels and the track error from the
       track sweep itself. ``agreement_mv`` is in ``as_printed``. Seeded
       noise in the model and the effective bits behind an ideal converter
       are not built.
     - ``model`` at four corners (rows model_agreement, sfdr and the stretch
       rows), and the 490 kHz comparison in the datasheet.
   * - T9
     - The macro cannot be placed, since only the amplifier is drawn.
     - high
     - Belongs to the drawing and integration work that follows. The locked
       limits of the remaining blocks and of the macro are in ``signoff/``
       and the undrawn cells are in the pending list.
     - Later work.
   * - T10
     - Wake-up left 3% for the converter clock's tolerance.
     - low
     - The pin table states that the 2 us wake-up holds for ``clk_c`` down
       to 15.6 MHz (2.5% slow). With a 5% slow clock ``ready`` rose at
       1.986 us at slow_hot.
     - ``wakeup`` with ``clock_period`` set to 65.625 ns at slow_hot, a
       figure outside CI.
   * - T11
     - A newcomer's path has rough edges.
     - low
     - Belongs to the integration work that follows.
     - Later work.
   * - T12
     - The first sample after ``ready`` missed at a crossing, and ``vcm``
       was still moving.
     - high
     - ``vcm`` is within 0.05 mV of its level at ``ready`` at every corner
       (fast start, T1). Its recovery in a track after a full-scale hold is
       printed as a stretch row. The vmax warning was traced to the kit's
       default and never fires at a real bias (design notes).
     - ``wakeup`` at four corners and the crossings (rows wakeup_vcm and
       stretch row vcm_recovery).
   * - T13
     - The output stacks lose their gain through the cascode.
     - medium
     - The stability bench prints each output-stack device's drain-source
       and saturation voltage at the span ends, and the pending reason is
       written from them. Replica-biased legs with plain cascodes are built
       (44.4 dB at fast_hot against 34.7 dB), and regulated cascodes were
       tried and reverted (design notes, attempts on the output stacks).
     - ``stability`` at four corners and the crossings (row open_loop_gain,
       pending).
