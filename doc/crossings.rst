Corner crossings
================

The four signed-off corners pair the slow process with the low supply and
worst-case passives, and the fast process with the high supply and best-case
passives. The specification's ranges allow the other pairings as well, and a
block can fail at one of them while every signed-off corner passes. Each
block's shortest bench was therefore run once on the final circuit at nine
crossings and skewed corners, outside CI, on the extracted hold amplifier with
the other blocks as their schematics, and judged against the specification and
against what the block must deliver to the whole circuit.

Corners
-------

The crossings are corners of ``scripts/simulate.tcl`` only. They are not in
the sign-off configuration, whose corners are locked.

=============  =====  ==========  ===============  ======================  =========================
corner         MOS    supply (V)  temperature (C)  resistors, capacitors   nearest signed-off corner
=============  =====  ==========  ===============  ======================  =========================
ss_high_cold   ss     1.32        -40              wcs                     slow_cold
ff_low_hot     ff     1.08        85               bcs                     fast_hot
slow_cold_bcs  ss     1.08        -40              bcs                     slow_cold
slow_hot_bcs   ss     1.08        85               bcs                     slow_hot
fast_hot_wcs   ff     1.32        85               wcs                     fast_hot
sf_low_cold    sf     1.08        -40              typ                     none
sf_high_hot    sf     1.32        85               typ                     none
fs_low_cold    fs     1.08        -40              typ                     none
fs_high_hot    fs     1.32        85               typ                     none
=============  =====  ==========  ===============  ======================  =========================

Runs
----

Every run is ngspice on one thread from ``scripts/crossings.tcl``, which
includes the extracted core (``build/layout/bleska_holdamp.spice``, from
``make layout``), runs the deck through ``scripts/simulate.tcl`` and its post,
and prints the figures. The boost bench runs without mismatch, and noise at
the five 85 C corners. The runs were made on the sources of commit 8c40f9f,
after ``make all``, with::

   for corner in ss_high_cold ff_low_hot slow_cold_bcs slow_hot_bcs fast_hot_wcs \
                 sf_low_cold sf_high_hot fs_low_cold fs_high_hot; do
     for bench in hold wakeup stability boost; do
       tclsh scripts/crossings.tcl $bench $corner
     done
   done
   for corner in ff_low_hot slow_hot_bcs fast_hot_wcs sf_high_hot fs_high_hot; do
     tclsh scripts/crossings.tcl noise $corner
   done

Results
-------

Each table gives the figure, what it must meet, and its value at each corner.
A need of "none" marks a figure printed for diagnosis.

Hold
~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - need
     - ss_high_cold
     - ff_low_hot
     - slow_cold_bcs
     - slow_hot_bcs
     - fast_hot_wcs
     - sf_low_cold
     - sf_high_hot
     - fs_low_cold
     - fs_high_hot
   * - settling (mV)
     - at most 0.3
     - 0.016
     - 0.055
     - 0.022
     - 0.039
     - 0.104
     - 0.010
     - 0.091
     - 0.012
     - 0.075
   * - transfer INL (mV)
     - at most 0.29
     - 0.168
     - 0.169
     - 0.162
     - 0.235
     - 0.175
     - 0.154
     - 0.161
     - 0.117
     - 0.170
   * - lowest x (V)
     - at least 0.05
     - 0.147
     - 0.108
     - 0.110
     - 0.112
     - 0.073
     - 0.111
     - 0.148
     - 0.108
     - 0.100
   * - held error (mV)
     - at most 15
     - 0.51
     - 0.89
     - 0.48
     - 0.61
     - 0.74
     - 0.43
     - 0.67
     - 0.32
     - 0.71

Wake-up
~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - need
     - ss_high_cold
     - ff_low_hot
     - slow_cold_bcs
     - slow_hot_bcs
     - fast_hot_wcs
     - sf_low_cold
     - sf_high_hot
     - fs_low_cold
     - fs_high_hot
   * - en to ready (us)
     - at most 2
     - 1.883
     - 1.883
     - 1.883
     - 1.883
     - 1.883
     - 1.883
     - 1.883
     - 1.883
     - 1.883
   * - first sample (mV)
     - at most 0.3
     - 0.079
     - 0.119
     - 0.062
     - 0.054
     - 0.093
     - 0.096
     - 0.091
     - 0.094
     - 0.062
   * - vcm at ready (mV)
     - at most 0.1
     - 0.025
     - 0.010
     - 0.026
     - 0.026
     - 0.093
     - 0.040
     - 0.040
     - 0.043
     - 0.050
   * - vcm after a full-scale hold (mV)
     - 0.05 (stretch)
     - 0.244
     - 0.228
     - 0.162
     - 0.026
     - 0.254
     - 0.210
     - 0.258
     - 0.220
     - 0.203
   * - startup margin (us)
     - at least 0
     - 1.03
     - 0.90
     - 1.10
     - 0.93
     - 0.57
     - 1.00
     - 1.24
     - 1.13
     - 0.68

Stability
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - need
     - ss_high_cold
     - ff_low_hot
     - slow_cold_bcs
     - slow_hot_bcs
     - fast_hot_wcs
     - sf_low_cold
     - sf_high_hot
     - fs_high_hot
   * - lowest open-loop gain (dB)
     - at least 66
     - 54.0
     - 44.8
     - 53.2
     - 46.5
     - 44.4
     - 54.4
     - 45.8
     - 45.0
   * - idle margin (deg)
     - at least 60
     - 68.5
     - 67.4
     - 64.4
     - 67.7
     - 70.4
     - 67.3
     - 69.3
     - 68.9
   * - boosted margin (deg)
     - at least 45
     - 59.8
     - 56.9
     - 46.6
     - 54.2
     - 59.6
     - 54.9
     - 58.8
     - 57.9
   * - tail ratio
     - at most 20
     - 6.70
     - 6.93
     - 6.19
     - 6.23
     - 7.55
     - 6.68
     - 7.40
     - 6.92
   * - xcasn Vds at 0.24 V (mV)
     - none
     - 146
     - 71
     - 149
     - 87
     - 69
     - 145
     - 80
     - 73
   * - xcasn Vdsat (mV)
     - none
     - 89
     - 134
     - 88
     - 131
     - 135
     - 89
     - 133
     - 134
   * - xcasp Vds at 0.84 V (mV)
     - none
     - 356
     - 75
     - 155
     - 91
     - 305
     - 124
     - 307
     - 305
   * - xcasp Vdsat (mV)
     - none
     - 87
     - 132
     - 87
     - 130
     - 132
     - 89
     - 131
     - 130

Boost, no mismatch
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - need
     - ss_high_cold
     - ff_low_hot
     - slow_cold_bcs
     - slow_hot_bcs
     - fast_hot_wcs
     - sf_low_cold
     - sf_high_hot
     - fs_low_cold
     - fs_high_hot
   * - loop gain A
     - 0.75 to 1
     - 0.848
     - 0.851
     - 0.784
     - 0.835
     - 0.856
     - 0.847
     - 0.853
     - 0.825
     - 0.851
   * - peak ratio
     - at least 4
     - 8.06
     - 5.87
     - 6.63
     - 6.23
     - 6.87
     - 7.39
     - 6.37
     - 7.41
     - 6.10
   * - release (%)
     - at most 10
     - 2.54
     - 0.08
     - 0.12
     - 0.13
     - 2.65
     - 0.80
     - 1.09
     - 0.81
     - 1.17
   * - idle tail (uA)
     - at most 10
     - 7.68
     - 8.06
     - 7.10
     - 7.48
     - 8.46
     - 7.36
     - 8.09
     - 7.44
     - 8.21

Noise at 85 C
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - need
     - ff_low_hot
     - slow_hot_bcs
     - fast_hot_wcs
     - sf_high_hot
     - fs_high_hot
   * - held noise (uV)
     - at most 150
     - 144.6
     - 143.9
     - 131.5
     - 137.0
     - 137.5


What breaks
-----------

- The stability bench did not run at fs_low_cold: the operating point with
  the reference raised to the boosted tail failed ("timestep too small", with
  the vcm divider's resistors over their model's vmax in the failing
  iteration), so its margins and gain there are not known. Not diagnosed;
  it is listed in the pending list.
- The open-loop gain misses its 66 dB at every corner run, as at the
  signed-off corners (44.4 to 54.4 dB, lowest at 85 C).
- ``vcm`` after a full-scale hold misses its 0.05 mV stretch figure at eight
  of the nine corners, as at the signed-off corners.

Every other figure meets its need at every corner that ran. The closest are
the boosted margin at slow_cold_bcs (46.6 degrees against 45), ``vcm`` at
``ready`` at fast_hot_wcs (0.093 mV against 0.1), and the noise at
ff_low_hot (144.6 uV against 150). The DC transfer meets its 0.29 mV at every
crossing (0.235 mV at most, at slow_hot_bcs), and the held value keeps its
mid-span figures.

Block benches on an earlier circuit
-----------------------------------

The block benches below (bias, clock generator, hold capacitor block, switch
stress and stability on the schematic) were run at five of the crossings on
an earlier circuit, before the pmos mirrors on pgate went from 40/1 um to
20/1 um, before the array gate was resized, and before the changes of the
accurate-sample work (fast start of ``vcm``, the reference switch's dummy, the
replica-biased cascode legs). They were not repeated and are kept as a
record of those runs.

Runs
~~~~

Every run is ngspice 45 on one thread, from the schematic, one run at a time.
The amplifier's shortest bench is ``stability``, which took 38 s at tt against
45 s for ``boost`` with the same runner. The five benches of one corner take
about 100 to 120 s. Each bench was run at the five crossings and at slow_cold,
slow_hot and fast_hot, in this order::

   make rtl
   for corner in ss_high_cold ff_low_hot slow_cold_bcs slow_hot_bcs fast_hot_wcs slow_cold slow_hot fast_hot; do
     for deck in benches/blocks/bias.sp benches/blocks/clockgen.sp benches/blocks/holdcap.sp benches/blocks/switch_stress.sp benches/stability.sp; do
       tclsh scripts/simulate.tcl $deck $corner
     done
   done

The figures are the lines ``NAME = value`` of ``build/sim/BENCH_CORNER/run.log``
(for example ``grep -E '^[a-z0-9_]+ = ' build/sim/bias_ff_low_hot/run.log``).
The figures of ``switch_stress`` that the deck measures but does not print as
``NAME = value`` are its ``meas`` lines of the same log. No run failed or
stopped early.

The whole-circuit ``hold`` bench was run at ff_low_hot, fast_hot and slow_hot
as well, because ff_low_hot joins the lowest ``vcm`` (0.47 V) to the fastest
switches, whose charge pulls ``x`` down early in hold (the x_headroom row)::

   tclsh scripts/simulate.tcl hold ff_low_hot
   SIGNOFF_DIR=build/sim/hold_ff_low_hot SIGNOFF_VDD=1.08 tclsh scripts/post.tcl hold
   tclsh scripts/simulate.tcl hold fast_hot
   SIGNOFF_DIR=build/sim/hold_fast_hot SIGNOFF_VDD=1.32 tclsh scripts/post.tcl hold
   tclsh scripts/simulate.tcl hold slow_hot
   SIGNOFF_DIR=build/sim/hold_slow_hot SIGNOFF_VDD=1.08 tclsh scripts/post.tcl hold

No other whole-circuit bench, no mismatch seed and no extracted layout was run
at the crossings.

Results
~~~~~~~

Each table gives the figure, what it must meet, and its value at each corner,
every crossing beside its nearest signed-off corner. A need of "none" marks a
figure that is printed for diagnosis. Every figure comes from the runs
above, on the schematic. The power-down shares are those of the Bleska
track-and-hold architecture (section Budgets), and apply at fast_hot, where
the macro must stay under 300 nA in all.

Bias
^^^^

``vcm`` must keep ``x`` above 0.05 V after a 0.84 V sample and below
``vdd`` - 0.3 V after a 0.24 V sample, which 0.469 V at 1.08 V and 0.573 V at
1.32 V both do. The figures of the second bias block (``vcm_low``) equal those
of the first at every corner, because the level of ``out`` does not reach
``vcm``, and they are left out. Currents are in uA and nA, times in us.

.. list-table::
   :header-rows: 1

   * - figure
     - need
     - slow_cold
     - ss_high_cold
     - slow_cold_bcs
     - slow_hot
     - slow_hot_bcs
     - fast_hot
     - ff_low_hot
     - fast_hot_wcs
   * - ``vcm_idle_v``
     - x in range
     - 0.469
     - 0.573
     - 0.469
     - 0.469
     - 0.469
     - 0.573
     - 0.469
     - 0.573
   * - ``vcm_ratio``
     - design 0.435
     - 0.4328
     - 0.4327
     - 0.4322
     - 0.4326
     - 0.4320
     - 0.4317
     - 0.4319
     - 0.4324
   * - ``vcm_settle_us``
     - at most 1
     - 0.507
     - 0.507
     - 0.426
     - 0.507
     - 0.435
     - 0.460
     - 0.432
     - 0.507
   * - ``vcm_error1_mv``
     - none
     - 56.8
     - 69.0
     - 20.7
     - 59.2
     - 21.8
     - 26.3
     - 21.7
     - 71.9
   * - ``vcm_error2_mv``
     - none
     - 7.03
     - 8.33
     - 0.96
     - 7.54
     - 1.04
     - 1.21
     - 1.01
     - 9.00
   * - ``vcm_kick_mv``
     - none
     - 1.19
     - 1.56
     - 1.47
     - 1.17
     - 1.46
     - 1.87
     - 1.55
     - 1.48
   * - ``ibias_ua``
     - about 1
     - 1.027
     - 1.075
     - 1.027
     - 1.040
     - 1.040
     - 1.107
     - 1.074
     - 1.107
   * - ``bias_supply_ua``
     - row at tt only
     - 3.79
     - 4.64
     - 4.62
     - 3.72
     - 4.53
     - 5.55
     - 4.54
     - 4.56
   * - ``ibias_pd_na``
     - bias share 40
     - 0.33
     - 0.33
     - 0.28
     - 0.56
     - 0.48
     - 4.04
     - 3.48
     - 4.05
   * - ``leak_na``
     - bias share 40
     - 0.005
     - 0.012
     - 0.005
     - 0.177
     - 0.177
     - 4.257
     - 3.793
     - 4.257

Clock generator
^^^^^^^^^^^^^^^

Times are in ns and currents in uA, leakage in nA.

.. list-table::
   :header-rows: 1

   * - figure
     - need
     - slow_cold
     - ss_high_cold
     - slow_cold_bcs
     - slow_hot
     - slow_hot_bcs
     - fast_hot
     - ff_low_hot
     - fast_hot_wcs
   * - ``lead_ns``
     - about 1
     - 1.64
     - 1.29
     - 1.21
     - 1.49
     - 1.11
     - 0.81
     - 0.90
     - 1.13
   * - ``gap_fall_ns``
     - 2 to 4
     - 3.53
     - 2.82
     - 3.04
     - 3.25
     - 2.82
     - 2.20
     - 2.39
     - 2.60
   * - ``gap_rise_ns``
     - 2 to 4
     - 3.58
     - 2.83
     - 3.09
     - 3.30
     - 2.86
     - 2.20
     - 2.40
     - 2.60
   * - ``gap_fall_b_ns``
     - 2 to 4
     - 3.36
     - 2.71
     - 2.88
     - 3.07
     - 2.65
     - 2.12
     - 2.27
     - 2.51
   * - ``gap_rise_b_ns``
     - 2 to 4
     - 3.72
     - 2.92
     - 3.23
     - 3.44
     - 3.00
     - 2.27
     - 2.49
     - 2.67
   * - ``clear_fall_ns``
     - above 0
     - 3.38
     - 2.72
     - 2.90
     - 3.07
     - 2.65
     - 2.12
     - 2.28
     - 2.50
   * - ``clear_rise_ns``
     - above 0
     - 3.37
     - 2.70
     - 2.89
     - 3.07
     - 2.65
     - 2.09
     - 2.25
     - 2.48
   * - ``phi1_rise_lag_ns``
     - above 0
     - 1.76
     - 1.38
     - 1.30
     - 1.62
     - 1.21
     - 0.91
     - 1.00
     - 1.25
   * - ``clk_to_phi1e_ns``
     - none
     - 0.55
     - 0.33
     - 0.54
     - 0.56
     - 0.54
     - 0.24
     - 0.33
     - 0.25
   * - ``clk_to_phi2_ns``
     - none
     - 5.72
     - 4.43
     - 4.79
     - 5.29
     - 4.46
     - 3.26
     - 3.62
     - 3.97
   * - ``skew_phi1_ns``
     - none
     - 0.11
     - 0.07
     - 0.10
     - 0.11
     - 0.10
     - 0.05
     - 0.07
     - 0.05
   * - ``skew_phi2_ns``
     - none
     - 0.17
     - 0.10
     - 0.16
     - 0.18
     - 0.17
     - 0.09
     - 0.12
     - 0.09
   * - ``skew_phi1e_ns``
     - none
     - 0.20
     - 0.13
     - 0.19
     - 0.21
     - 0.20
     - 0.10
     - 0.13
     - 0.10
   * - ``clock_ua``
     - row at tt only
     - 0.55
     - 0.71
     - 0.53
     - 0.57
     - 0.54
     - 0.92
     - 0.67
     - 0.99
   * - ``bootstrap_ua``
     - row at tt only
     - 0.23
     - 0.28
     - 0.21
     - 0.22
     - 0.19
     - 0.30
     - 0.23
     - 0.35
   * - ``leak_na``
     - share 40
     - 0.1
     - 0.3
     - 0.1
     - 1.1
     - 1.1
     - 34.7
     - 28.3
     - 34.7

Hold capacitor block
^^^^^^^^^^^^^^^^^^^^

Resistances are in Ohm, the ``x`` parasitic in fF and leakage in nA. The
reference switch reads the same as the autozero switch at every corner and is
left out.

.. list-table::
   :header-rows: 1

   * - figure
     - need
     - slow_cold
     - ss_high_cold
     - slow_cold_bcs
     - slow_hot
     - slow_hot_bcs
     - fast_hot
     - ff_low_hot
     - fast_hot_wcs
   * - ``flip_ron_max_ohm``
     - at most 5000
     - 2603
     - 267
     - 2603
     - 532
     - 532
     - 78
     - 144
     - 78
   * - ``autozero_ron_ohm``
     - at most 5000
     - 1393
     - 178
     - 1393
     - 750
     - 750
     - 130
     - 327
     - 130
   * - ``autozero_ron_max_ohm``
     - at most 5000
     - 3290
     - 223
     - 3290
     - 1246
     - 1246
     - 146
     - 437
     - 146
   * - ``x_parasitic_ff``
     - under 150
     - 20.7
     - 21.0
     - 18.2
     - 21.0
     - 18.4
     - 18.3
     - 18.3
     - 20.9
   * - ``leak_na``
     - share 20
     - 0.000
     - 0.000
     - 0.000
     - 0.222
     - 0.222
     - 0.377
     - 0.261
     - 0.377

Input switch
^^^^^^^^^^^^

Voltages are in V, currents in uA and leakage in nA. The last four rows are
the deck's ``meas`` lines.

.. list-table::
   :header-rows: 1

   * - figure
     - need
     - slow_cold
     - ss_high_cold
     - slow_cold_bcs
     - slow_hot
     - slow_hot_bcs
     - fast_hot
     - ff_low_hot
     - fast_hot_wcs
   * - ``stress_margin_v``
     - at least 0
     - -0.042
     - -0.031
     - -0.043
     - -0.027
     - -0.028
     - -0.021
     - -0.020
     - -0.016
   * - ``bootstrap_ua``
     - row at tt only
     - 0.22
     - 0.27
     - 0.20
     - 0.21
     - 0.18
     - 0.29
     - 0.22
     - 0.34
   * - ``leak_na``
     - share 30
     - 0.01
     - 0.02
     - 0.01
     - 0.32
     - 0.32
     - 20.35
     - 16.95
     - 20.35
   * - ``stress_max_v``
     - vdd
     - 1.122
     - 1.351
     - 1.123
     - 1.107
     - 1.108
     - 1.341
     - 1.100
     - 1.336
   * - ``well_forward_max_v``
     - none
     - 0.340
     - 0.444
     - 0.348
     - 0.352
     - 0.359
     - 0.492
     - 0.392
     - 0.488
   * - ``boost_vgs_084_v``
     - none
     - 0.990
     - 1.212
     - 0.973
     - 0.990
     - 0.973
     - 1.164
     - 0.953
     - 1.188
   * - ``boost_vgs_024_v``
     - none
     - 0.971
     - 1.192
     - 0.953
     - 0.971
     - 0.953
     - 1.142
     - 0.932
     - 1.168

Hold amplifier
^^^^^^^^^^^^^^

The ``stability`` bench holds ``y`` at 0.45 V and feeds ``ibias`` from 1 uA
bench sources at every corner. Margins are in degrees, crossovers in MHz, gains
in dB and tail currents in uA. The open_loop_gain row is judged at slow_cold
alone.

.. list-table::
   :header-rows: 1

   * - figure
     - need
     - slow_cold
     - ss_high_cold
     - slow_cold_bcs
     - slow_hot
     - slow_hot_bcs
     - fast_hot
     - ff_low_hot
     - fast_hot_wcs
   * - ``pm_idle_deg``
     - at least 60
     - 67.4
     - 68.6
     - 64.1
     - 70.6
     - 66.8
     - 60.8
     - 62.3
     - 64.9
   * - ``pm_boosted_deg``
     - at least 45
     - 47.1
     - 53.4
     - 45.1
     - 57.3
     - 52.0
     - 47.2
     - 52.3
     - 52.3
   * - ``pm_track_deg``
     - at least 60
     - 68.8
     - 80.4
     - 65.7
     - 78.2
     - 75.5
     - 75.1
     - 75.5
     - 78.6
   * - ``pm_hold_deg``
     - at least 60
     - 67.4
     - 68.6
     - 64.1
     - 70.6
     - 66.8
     - 60.8
     - 62.3
     - 64.9
   * - ``fc_track_mhz``
     - none
     - 2.91
     - 3.10
     - 3.54
     - 2.06
     - 2.52
     - 2.60
     - 2.54
     - 2.14
   * - ``fc_hold_mhz``
     - none
     - 5.37
     - 5.59
     - 6.32
     - 3.83
     - 4.55
     - 4.47
     - 4.49
     - 3.82
   * - ``fc_boosted_mhz``
     - none
     - 14.1
     - 22.6
     - 16.1
     - 14.0
     - 16.5
     - 20.9
     - 18.2
     - 18.2
   * - ``loop_dc_track_db``
     - none
     - 60.1
     - 60.4
     - 60.1
     - 55.5
     - 55.5
     - 56.0
     - 56.0
     - 56.0
   * - ``loop_dc_hold_db``
     - none
     - 60.0
     - 60.2
     - 60.0
     - 55.3
     - 55.3
     - 54.4
     - 54.4
     - 54.4
   * - ``gain_db_240``
     - 66 (slow_cold row)
     - 58.3
     - 58.4
     - 58.3
     - 38.3
     - 38.3
     - 36.0
     - 36.1
     - 36.0
   * - ``gain_db_540``
     - 66 (slow_cold row)
     - 61.1
     - 61.5
     - 61.1
     - 56.5
     - 56.5
     - 57.0
     - 56.9
     - 57.0
   * - ``gain_db_840``
     - 66 (slow_cold row)
     - 61.9
     - 64.6
     - 61.9
     - 45.5
     - 45.5
     - 56.4
     - 42.7
     - 56.4
   * - ``gain_min_db``
     - 66 (slow_cold row)
     - 58.3
     - 58.4
     - 58.3
     - 38.3
     - 38.3
     - 36.0
     - 36.1
     - 36.0
   * - ``stability_idle_tail_ua``
     - under 10
     - 7.90
     - 8.26
     - 7.90
     - 8.29
     - 8.29
     - 9.16
     - 8.92
     - 9.16
   * - ``stability_peak_tail_ua``
     - none
     - 42.6
     - 59.8
     - 42.6
     - 49.0
     - 49.0
     - 75.5
     - 60.2
     - 75.5

Whole circuit at ff_low_hot
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The ``hold`` bench at ff_low_hot is given beside fast_hot and beside slow_hot,
which shares its supply and temperature. Voltages are in V and errors in mV.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - fast_hot
     - ff_low_hot
     - slow_hot
   * - ``settle_error_mv``
     - at most 0.3
     - 0.100
     - 0.062
     - 0.061
   * - ``held_error_mv``
     - at most 15
     - 1.05
     - 1.44
     - 0.86
   * - ``x_min_v``
     - at least 0.05
     - 0.055
     - 0.104
     - 0.115
   * - ``x_max_v``
     - under vdd - 0.3 when settled
     - 0.895
     - 0.795
     - 0.804
   * - ``overshoot_mv``
     - none
     - 51.7
     - 39.5
     - 30.8
   * - ``settle_300ns_mv``
     - none
     - 0.473
     - 0.065
     - 0.362

Findings of those runs
~~~~~~~~~~~~~~~~~~~~~~

No block stopped working at a crossing, and no figure missed a limit at a
crossing that it meets at the nearest signed-off corner. Nothing in
``spice/`` was changed. The cases below are listed rather than mended.

Boosted margin at slow_cold_bcs
   The boosted phase margin is 45.1 degrees against 45, where slow_cold gives
   47.1. Best-case capacitors take 10% off the hold, noise and array
   capacitors, so the boosted crossover rises from 14.1 to 16.1 MHz, where the
   amplifier's higher poles take more phase. The row is met, with
   0.1 degree to spare and without mismatch. Raising the margin means
   compensating the amplifier again, which moves every amplifier row and is
   not a small mend, so it is listed.

Open-loop gain at 85 C and 1.08 V
   At ff_low_hot the gain is 42.7 dB at ``out`` = 0.84 V, against 56.4 dB at
   fast_hot, and 36.1 dB at 0.24 V as at fast_hot. The NMOS output stack has
   0.24 V at the bottom of the span at every supply, and the PMOS stack has
   ``vdd`` - 0.84 V at the top, 0.24 V at 1.08 V. At 85 C the weak-inversion
   knee is about 1.5 times its value at -40 C, so two devices need about
   0.3 V to stay saturated. The bottom of the span therefore loses gain at
   every hot corner, and the top loses it at 85 C and 1.08 V whatever the
   process (slow_hot gives 38.3 and 45.5 dB). The open_loop_gain row (66 dB)
   is judged at slow_cold alone and is already missed there (58.3 dB), so the
   crossing adds no failing row, but the lowest gain is at the hot corners and
   not at slow_cold. The held value still meets the function row at
   ff_low_hot (1.44 mV against 15 mV). The mend is the regulated output
   cascode that the Bleska track-and-hold architecture (section Operating
   plan after the first circuit) calls for, which is not small, so it is
   listed.

Switch stress above vdd at the clock edges
   ``stress_margin_v`` is negative at every corner, the signed-off ones
   included, by 16 to 44 mV. The largest pair voltages occur within a
   nanosecond of the clock edges and are the overshoot of the logic edges
   themselves, since ``phi1_b`` from the bench's inverter alone reaches
   ``vdd`` + 18 mV at tt. The highest voltage on any device is 1.351 V at
   ss_high_cold, 10 mV above fast_hot. The device stress budget of the Bleska
   track-and-hold architecture (section Budgets), no voltage above ``vdd``, is
   met only to within this overshoot at every corner, so the crossings add
   nothing new. Judging it needs the transient rating of sg13_lv, which this
   repository does not give.

Forward n-well of the top-side PMOS
   When hold begins after a 0.84 V track, the bottom plate of the boost
   capacitor is pulled to ``vss`` and its top plate, which is the n-well of the
   top-side PMOS, follows it below ``vdd`` until the recharge device refills
   it. At fast_hot ``vdd`` stands more than 0.2 V above the well for 1.7 ns of
   every such edge. The forward voltage is 0.34 to 0.49 V over the corners,
   highest at fast_hot, and the crossings stay within that spread (0.444 V at
   ss_high_cold, 0.488 V at fast_hot_wcs). It is not mended here, because the
   signed-off corners show it as well.

x above vdd - 0.3 V early in hold at 1.08 V
   After a 0.24 V sample ``x`` settles near 2 ``vcm`` - 0.24 V, which is
   0.70 V at 1.08 V and meets the rule of ``vdd`` - 0.3 V (0.78 V). Its peak
   early in hold is 0.795 V at ff_low_hot and 0.804 V at slow_hot, so the
   crossing adds nothing to a case that the signed-off slow_hot corner shows
   already. The settling row is met at both corners.

The remaining figures move as expected. The passive crossings move only the
figures set by the kit's resistors and capacitors (the clock gaps by up to
0.5 ns, the first ``vcm`` sample after ``en``, the margins), and every gap
stays within 2 to 4 ns. The
supply crossings move the figures set by the supply (bootstrapped overdrive,
leakage, ``vcm``), and no power-down current exceeds its fast_hot value.
