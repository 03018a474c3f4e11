Bleska track-and-hold macro
===========================

Bleska is the track-and-hold of a 10-bit SAR converter in a low-power
microcontroller on IHP SG13G2. It tracks a 0.24 to 0.84 V input on a 3 pF
cap_cmim hold capacitor while its amplifier autozeroes, samples with
bottom-plate timing on the falling edge of the sample clock, and drives the
sample into the converter's 2 pF capacitor array through a flip-around
connection. The amplifier is a single-stage current-mirror OTA whose tail is
boosted by the rectified difference of its load currents, so an idle tail of
about 8 uA slews with five to eight and a half times its quiescent output current. Every
device is sg13_lv or a kit passive. A SystemVerilog sequencer releases the
bias when ``en`` rises and raises ``ready`` once the next held sample is valid.

Figures in this datasheet are from the CI run of ``.ci/run`` on a clean clone
of commit 8c40f9f on 2026-12-26, unless a figure names another run, and its
curves are drawn from that run's output by ``make datasheet``
(``scripts/plots.tcl``). The CI run on a clean clone of d082b62, whose
extraction writes the core's capacitors in one order, gave the same minimum,
typical and maximum for every row of the characteristics table at the
precision shown; the other figures and the curves were not compared with it.
Each
figure says what it was simulated on. "Extracted" means the whole circuit with
the hold amplifier as its extracted layout (capacitance only) and the other
blocks as their schematics with estimated wire loads, "model" means the
real-number model with its parameters from block runs of that same run at the
same corner, and "routed" means the sequencer's placed and routed layout.

Block diagram
-------------

::

                 +---------------------------------------------------------+
      vin ------>| bleska_switch --a--+                                    |
                 |   (bootstrapped)   |  bleska_holdcap                    |
                 |                    +--||--x---+-- autozero --+         |
                 |                       3 pF    |              |         |
                 |                 flip a-out    +-- inn        |         |
                 |        vcm --ref-- y -------- inp  bleska_holdamp out --+--> vout
                 |                   3 pF             (boosted tail) |2.5pF|
      iref ----->| bleska_bias ---- ibias, vcm ----------------------+     |
      clk_s ---->| bleska_clockgen --- phi1, phi1e, phi2 to the switches   |
      clk_c ---->| bleska_sequencer (switched rail) --- bias_en            |
      en ------->|                                  --- ready ------------>|--> ready
                 +---------------------------------------------------------+

In track (``clk_s`` high) the input switch connects ``vin`` to plate ``a``,
and the autozero switches close the amplifier's loop from ``out`` to ``x``
and connect ``y`` to ``vcm``, so the hold capacitor charges to the input less
the amplifier's offset. A 0.8 pF capacitor inside the macro joins the 2.5 pF
noise capacitor on ``out`` in place of the converter's array. When ``clk_s``
falls, the autozero switches open first, then the input switch, and the flip
switch connects ``a`` to ``out``. The amplifier then drives ``out`` until ``x`` returns to ``y``, which
restores the sampled input on ``vout`` with the offset cancelled.

The amplifier's tail is an idle current I0 from six reference units plus the
output of two rectifiers. Each rectifier subtracts a PMOS copy of one load
current from an NMOS copy of the other and passes the excess through a
common-gate device into a PMOS diode of 20 units, whose 17-unit copy feeds
the tail. The loop gain A is therefore 0.85, and a fully switched pair drives
``out`` with up to I0/(1 - A). The diode that acts when the input device on
``vcm`` carries the whole tail sits below a replica of that input device, so
it sees the same drain voltage as its copy at the tail, which keeps about
0.1 V at 1.08 V and -40 C.

Pins
----

=============  =========  =============================================================
Pin            Direction  Description
=============  =========  =============================================================
``vin``        in         input, 0.24 to 0.84 V, from a source of up to 1 kOhm
``vout``       out        held sample into the converter's 2 pF array
``clk_s``      in         1 MHz sample clock, 50% duty, high for track
``clk_c``      in         16 MHz converter clock, counted by the sequencer
``iref``       in         1 uA into the pin while ``en`` is high, returning to ``vss``
``en``         in         high to run, low for power-down
``ready``      out        high once the next held sample is valid
``vdd``        supply     1.08 to 1.32 V
``vss``        supply     ground
=============  =========  =============================================================

Hold begins at the 50% point of the falling ``clk_s`` edge at the pin, and the
held value is valid 400 ns later. The converter's array must be open in track.
It may connect to ``vout`` 60 ns into hold, and it leaves at 400 ns (401 ns in
the benches). Its
switch may leak at most 7 nA into or out of ``vout`` while it is open, with
its plate anywhere from ``vss`` to ``vdd``, and its on-resistance may reach
8 kOhm. The benches switch the array through a 4/0.13 um NMOS and a
16/0.26 um PMOS. The plate may start a hold at the previous sample, or reset to
``vss`` or ``vdd``. While connected, the array may draw a DC current of at most
2 nA from ``vout`` or feed that much into it. The amplifier's closed-loop
output resistance in hold is 1/(gm x feedback factor), 8.6 to 12.1 kOhm at
the slow corners and fast_hot, so each further nA moves the held value by
about 12 uV. A plate reset pair of a 10/0.13 um NMOS and a 20/0.13 um PMOS
leaks 10 to 27 nA through each device at fast_hot and 17 nA net at most
(operating point of the pair alone, plate at 0.24 to 0.84 V, ff models), so
the converter's plate reset devices must be near minimum width or open while
the array is connected.

``en`` may rise only once ``vdd`` is within 1.08 to 1.32 V, because the
sequencer does not watch the supply. ``ready`` rises 29 converter clocks after
the two-stage synchroniser, 1.883 us after ``en`` in the wake-up bench and
1.94 us at the latest clock phase, and falls at once when ``en`` falls. The
first falling ``clk_s`` edge may follow ``ready`` by 5 ns. Because ``ready``
counts converter clocks, the 2 us wake-up time holds for ``clk_c`` down to
15.6 MHz (2.5% slow), which scales the 1.94 us at the latest clock phase to
1.99 us. With the clock 5% slow, ``ready`` rose 1.986 us after ``en`` (the
wake-up deck with a 65.625 ns clock period, ``signoff sim`` at slow_hot,
extracted), which scales to 2.04 us at the latest phase.

``iref`` must be at 1 uA when ``en`` rises and may stop while ``en`` is low.
The power-down current is given with ``iref`` stopped. A reference left
flowing while ``en`` is low returns to ``vss`` and adds its own current to that
figure. The wake-up figures are given with ``iref`` starting at the rising edge
of ``en``.

Operating conditions
--------------------

============================  ===========================================
Condition                     Range
============================  ===========================================
supply ``vdd``                1.08 to 1.32 V
temperature                   -40 to 85 C
input span                    0.24 to 0.84 V
source impedance              up to 1 kOhm
reference current ``iref``    1 uA while ``en`` is high
sample clock ``clk_s``        1 MHz, 50% duty, edges of 0.2 ns
converter clock ``clk_c``     16 MHz, at least 15.6 MHz
load on ``vout``              2 pF array, switched as above
============================  ===========================================

The four corners of the sign-off are tt (typical, 1.20 V, 27 C), slow_cold
(ss, 1.08 V, -40 C, worst-case passives), slow_hot (ss, 1.08 V, 85 C,
worst-case passives) and fast_hot (ff, 1.32 V, 85 C, best-case passives). Rows
with mismatch ran 40 fixed seeds at each corner that they name.

Electrical characteristics
--------------------------

Minimum, typical and maximum are taken over the corners that each row names,
and over the seeds where it has them. The typical value is the tt figure, or
the mean of the tt seeds. A dash marks a bound that the row does not have or a
corner at which it did not run.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 14 12

   * - Characteristic
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Settling error of a 0.6 V step 400 ns into hold, against the settled value
     - 0.022
     - 0.028
     - 0.189
     - mV
     - at most 0.3
     - extracted
   * - Settled held value against the input, 0.24, 0.54 and 0.84 V (magnitude)
     - 0.458
     - 0.458
     - 0.800
     - mV
     - at most 15
     - extracted
   * - Endpoint-fit INL of the held value at 13 levels from 0.24 to 0.84 V
     - 0.150
     - 0.160
     - 0.291
     - mV
     - at most 0.29
     - extracted
   * - Offset with pedestal, 40 seeds at slow_cold, mean and 3 sigma about it
     - -0.173
     - -0.097
     - -0.020
     - mV
     - within 15
     - extracted
   * - Peak over quiescent output current of the amplifier
     - 5.24
     - 7.09
     - 8.49
     -
     - at least 4
     - extracted
   * - Quiescent amplifier tail
     - 6.85
     - 7.86
     - 8.72
     - uA
     - at most 10
     - extracted
   * - Tail-boost loop gain A
     - 0.771
     - 0.847
     - 0.870
     -
     - 0.75 to 1
     - extracted
   * - Tail 3 us after a full-scale kick, against the tail before it
     - 0.06
     - 1.23
     - 4.12
     - %
     - at most 10
     - extracted
   * - Peak over idle tail along the stability bench's DC step
     - 6.19
     - 6.87
     - 7.55
     -
     - at most 20
     - extracted
   * - Held-output noise at 85 C, estimate
     - 130.5
     - 137.0
     - 145.2
     - uV
     - at most 150
     - extracted
   * - Phase margin, track and hold connections, idle, worse load state
     - 66.8
     - 68.7
     - 71.3
     - deg
     - at least 60
     - extracted
   * - Phase margin, hold connection, tail at its boosted peak, worse load state
     - 49.2
     - 58.4
     - 58.6
     - deg
     - at least 45
     - extracted
   * - Lowest open-loop gain, out from 0.24 to 0.84 V
     - 44.4
     - 52.7
     - 53.2
     - dB
     - at least 66
     - extracted
   * - ``en`` to ``ready``
     - 1.883
     - 1.883
     - 1.883
     - us
     - at most 2
     - extracted
   * - First held sample after ``ready``, against its settled value, both step directions
     - 0.017
     - 0.017
     - 0.093
     - mV
     - at most 0.3
     - extracted
   * - ``vcm`` at ``ready``, against its settled level
     - 0.022
     - 0.031
     - 0.070
     - mV
     - at most 0.1
     - extracted
   * - ``vcm`` at the sampling edge of a track after a full-scale hold (stretch)
     - 0.045
     - 0.045
     - 0.279
     - mV
     - at most 0.05
     - extracted
   * - Margin of ``ready`` after every bias line settled within 1%
     - 0.75
     - 1.13
     - 1.14
     - us
     - at least 0
     - extracted
   * - Supply current at 1 MS/s, tt, routed sequencer
     - -
     - 58.4
     - -
     - uA
     - at most 60
     - extracted
   * - Supply current in power-down, fast_hot
     - -
     - -
     - 182
     - nA
     - at most 300
     - extracted
   * - Lowest level of ``x`` while a hold settles
     - 0.083
     - 0.156
     - 0.156
     - V
     - at least 0.05
     - extracted
   * - Held value 400 ns into hold after a plate reset to ``vss`` or ``vdd``, 2 nA drawn or fed, slow_cold, slow_hot, fast_hot
     - 0.063
     - -
     - 0.217
     - mV
     - at most 0.3
     - extracted
   * - Input switch resistance, 0.24 to 0.84 V, slow_cold and slow_hot (stretch)
     - 217.4
     - -
     - 218.5
     - Ohm
     - at most 400
     - schematic
   * - Spur-free range of a 490 kHz full-scale sine held at nine phases (stretch)
     - 50.3
     - 53.6
     - 53.6
     - dB
     - at least 66
     - extracted
   * - Spur-free range of 4096 held samples of a 490 kHz full-scale sine, tt (stretch)
     - -
     - 52.6
     - -
     - dB
     - at least 66
     - model
   * - Held value at 400 ns, model against transistors, 0.6 V steps, tt
     - -
     - 0.023
     - -
     - mV
     - at most 0.3
     - model
   * - The same at every corner (stretch)
     - 0.022
     - 0.023
     - 0.161
     - mV
     - at most 0.3
     - model
   * - Held value 400 ns into each hold of the 4096-sample record, against the model's settled value, tt
     - -
     - 0.000038
     - -
     - mV
     - at most 0.3
     - model
   * - Phase margin of the drawn core alone, tail at its boosted peak
     - 49.2
     - 58.4
     - 58.6
     - deg
     - at least 45
     - extracted core alone

Two rows miss their limits and stay on the project's pending list with
their recorded attempts: the open-loop gain, and the DC transfer's INL, which
reads 0.291 mV against 0.29 mV at slow_hot. The two spur-free rows and the
recovery of ``vcm`` miss theirs too, but they are stretch rows, which gate
nothing.

The offset row is the spread about the mean. Over the 40 seeds at slow_cold
the held offset has a mean of -0.097 mV and a sigma of 0.025 mV, so the mean
less and plus 3 sigma are -0.173 and -0.020 mV, and \|mean\| + 3 sigma is
0.173 mV. The row ran at slow_cold alone, as the specification names, on the
extracted core.

Noise is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. The noise bench runs .noise on the circuit in
its track connection and in its hold connection with the converter array
switched in, integrates each output spectrum, and adds the kT/C of the hold
and reference capacitors. The held figure is the root sum of squares of the
amplifier's share in track, the whole hold term and the two kT/C terms. The
switches and the source in track are printed beside it and not added, because
the kT/C terms stand for what they sample. At fast_hot the terms are 86.0 uV
from the amplifier in track, 99.1 uV in hold (98.8 uV of it from the
amplifier) and 44.0 uV from each kT/C, 145.2 uV in all, with 41.9 uV from the
switches and source in track beside them. Every noise figure is at 85 C, as
the row asks, so slow_cold runs at slow_hot's temperature there.

Timing of a hold
~~~~~~~~~~~~~~~~

The settling error of a 0.6 V step against its settled value, worst of the step
up and the step down, is below at each corner (extracted). The 400 ns figure is
the settling row, and the earlier ones show the doublet that the read hides.

=========  =========  =========  =========  =========
Corner     100 ns     200 ns     300 ns     400 ns
=========  =========  =========  =========  =========
tt         87.3 mV    1.39 mV    0.119 mV   0.028 mV
slow_cold  94.5 mV    2.24 mV    0.134 mV   0.022 mV
slow_hot   116.8 mV   5.57 mV    0.885 mV   0.189 mV
fast_hot   86.0 mV    0.55 mV    0.117 mV   0.093 mV
=========  =========  =========  =========  =========

.. image:: hold_step.png

.. image:: hold_settling.png

The amplifier's supply current through a full-scale kick, one seed at each
corner, is below. It rises to about three times its quiescent level within
100 ns of the kick, while the output current reaches five to eight and a half
times its quiescent level (the peak ratio row), and it is back within 4.2% of
its level before the kick 3 us later.

.. image:: boost_tail.png

.. image:: switch_resistance.png

.. image:: noise_terms.png

Logic and layout
----------------

The sequencer's bench and reset test, and its flow, gave the figures below.

==============================================================  ===========  ==========
Figure                                                          Value        Limit
==============================================================  ===========  ==========
failures of the Verilator bench and of the Icarus reset test    0            0
outputs unknown after reset, Icarus, RTL and kit-cell netlist   0            0
worst setup slack, slow Liberty, 5% derate, routed              61.56 ns     at least 0
worst hold slack, fast Liberty, 5% derate, routed               0.118 ns     at least 0
routing, DRC and antenna violations, routed                     0            0
sequencer die area, routed                                      8072 um2     reported
sequencer cell area without fill                                539 um2      reported
drawn hold amplifier area                                       8302 um2     reported
DRC errors and LVS of the drawn hold amplifier                  0, match     0, match
LU.b and wide-metal spacing violations, drawn hold amplifier    0 and 0      0 and 0
==============================================================  ===========  ==========

The Verilator bench ran 300 events from a fixed seed (54 glitches shorter than
the synchroniser, 61 re-enables in mid-count, 32 short drops and 63 clock
stops), checked 240 two-microsecond deadlines and 167 first holds after
``ready``, and found the largest first held sample 0.46 mV from its input.
It also checked that the sequencer's gated clock stays stopped while
``ready`` is high (5653 stopped clocks).

The drawn hold amplifier is 56.71 x 146.40 um. Its input pair is
common-centroid with a dummy at each end.

.. image:: layout_holdamp.png

Real-number model
-----------------

``model/bleska_model.sv`` has the pins of the macro, with ``vdd``, ``vss``,
``vin``, ``vout`` and ``iref`` as ``real`` (volts and amperes) and the clocks,
``en`` and ``ready`` as logic. It instantiates the sequencer's RTL, so
``ready`` follows the same count, and it gates ``ready`` with ``en`` as the
macro does. ``vin`` is the voltage of the source behind ``r_source``. The
model updates ``vout`` every 1 ns.

Track
   The hold capacitor charges from the source through the source resistance
   and the input switch, against ``x``, which the amplifier holds through the
   autozero switch and which moves with the current::

      (r_source + ron(v)) i + x_error(i) = vin - v
      dv/dt = i / c_hold

   where ``v`` is the sampled level. ``ron`` is linear between its seven
   levels. ``x_error`` is ``x_shift`` at 17 track currents from -4 to 4 uA
   in steps of 0.5 uA, linear between them and straight past the ends, read
   from a DC sweep of a current into ``x`` with the amplifier in its track
   connection.

Hold
   On the falling ``clk_s`` edge the target is ``v + held_error(v)``, linear
   between the settled held errors at 13 levels from 0.24 to 0.84 V in steps
   of 50 mV, each read at the end of a 1 us hold that follows a jump, which
   carry the offset, the pedestal, the gain error and the bow. ``out`` starts from
   ``x_track``. While the error is larger than the linear loop can follow,
   ``out`` slews with an output current that builds up from the idle
   ``2 i_branch`` to ``I0 / (1 - A) = 2 i_branch / (1 - a)`` with the boost
   time constant::

      i(t) = I0 / (1 - A) - (I0 / (1 - A) - I0) exp(-t / t_boost)

   into ``c_out``, plus ``c_array`` while the array is on. It leaves slewing
   where the error falls to ``i(t) / (c_load 2 pi f_cross)``, and settles from
   there as the second-order closed loop whose crossover is ``f_cross`` and
   whose phase margin is ``phase_margin``. At 60 ns the array's plate shares
   its charge with ``out`` and the amplifier recovers in the same way.

Wake-up
   The amplifier's currents and crossover scale with
   ``1 - exp(-t / t_bias)`` after ``bias_en``, and with ``iref`` / 1 uA.
   In power-down ``vout`` is ``vss``.

Parameters are plusargs (``+name=value``, SI units, arrays as ``ron0`` to
``ron6``, ``x_shift0`` to ``x_shift16`` and ``held_error0`` to
``held_error12``). The defaults of the measured parameters are written into
the model by ``scripts/model_defaults.tcl`` from the model bench's run at tt on
the extracted core (``make model-defaults``), and the model bench gives each
corner its own from block runs. The integration parameters are set by hand:
``r_source`` (1 kOhm), ``c_array`` (2 pF), ``t_array_connect`` (60 ns),
``t_array_leave`` (401 ns) and ``plate_start`` (0 V, the array plate before
the first hold). The model is built with ``make model`` and run as
``build/model/bleska_model_tb +name=value ...``. The table gives the measured
parameters at the four corners of the CI run.

=====================  ==========  ==========  ==========  ==========  =======================================================
Parameter              tt          slow_cold   slow_hot    fast_hot    Block run
=====================  ==========  ==========  ==========  ==========  =======================================================
``ron`` at 0.24 V      110.4       149.2       162.0       103.7       switch bench (Ohm)
``ron`` at 0.84 V      140.8       217.4       218.5       121.4       switch bench (Ohm)
``c_hold``             3.107       3.413       3.415       2.803       capacitance at ``a``, switches open (pF)
``c_out``              2.860       3.113       3.140       2.621       capacitance on ``out`` in hold, amplifier off (pF)
``c_array``            2.004       2.204       2.205       1.805       the benches' array (pF)
``x_track``            0.521       0.469       0.469       0.573       ``x`` in track at zero current (V)
``x_shift`` at -3 uA   -23.60      -20.25      -28.77      -26.81      track sweep (mV)
``x_shift`` at 3 uA    23.50       20.04       28.62       26.65       track sweep (mV)
``i_branch``           3.91        3.55        3.74        4.23        idle output-branch current (uA)
``a_rise``             0.854       0.784       0.828       0.866       from the peak sourced current
``a_fall``             0.849       0.838       0.839       0.847       from the peak sunk current
``t_boost_rise``       44          35          52          54          63% of the boost after a step of ``x`` (ns)
``t_boost_fall``       65          58          73          82          the same, sinking (ns)
``f_cross``            3.42        3.74        2.55        3.29        hold loop crossover, array on (MHz)
``phase_margin``       78.7        82.6        81.8        76.9        hold loop, array on (deg)
``held_error`` 0.24 V  0.461       0.490       0.687       0.497       hold path, settled (mV)
``held_error`` 0.54 V  -0.034      -0.039      -0.064      -0.221      hold path, settled (mV)
``held_error`` 0.84 V  -0.441      -0.311      -0.590      -0.867      hold path, settled (mV)
``t_bias``             189         215         222         159         ibias and ``vcm`` within 1%, over ln 100 (ns)
=====================  ==========  ==========  ==========  ==========  =======================================================

The agreement with the extracted transistors on the 0.6 V steps, 400 ns into
hold, the model's spur-free range on its 4096 samples, and the transistors'
on nine phases of the same sine (``track``) were:

=========  ===========  ============  ==============  ===========  ============
Corner     first hold   step up       step down       model        transistors
=========  ===========  ============  ==============  ===========  ============
tt         0.043 mV     0.022 mV      -0.006 mV       52.6 dB      53.6 dB
slow_cold  0.051 mV     -0.012 mV     -0.022 mV       52.7 dB      52.7 dB
slow_hot   0.072 mV     0.059 mV      -0.161 mV       49.4 dB      50.3 dB
fast_hot   0.086 mV     0.025 mV      0.017 mV        52.9 dB      52.4 dB
=========  ===========  ============  ==============  ===========  ============

The first hold after ``ready`` is printed but not judged, because its plate
and its track history differ from the steps. Both spurs are the third
harmonic, and the model's range lies within 1 dB of the transistors' at every
corner. The model's ``x_shift`` table is what carries it: the cubic fit that
it replaced put the third harmonic at 0.50 mV where the sweep gives 0.75 mV
(design notes, model's x error from a cubic fit).

.. image:: model_step.png

Read against its own settled value at 80, 100, 150, 200 and 300 ns into the
two steps, the model's error lies within 22 mV of the transistors' at tt and
within 69 mV at the other corners from 80 ns on, within 5.1 mV at 200 ns and
within 0.8 mV at 300 ns (the model bench's waveforms of the CI run). Before
80 ns the model is ahead, because it slews while the transistors still switch
the pair, and it kicks at exactly 60 ns, where the transistors' array gate
takes a few ns more. At fast_hot it recovers from that kick more slowly than
the transistors, which gives the 69 mV at 100 ns.

.. image:: model_spectrum.png

What was not run
----------------

- Only the hold amplifier is drawn and extracted. The input switch, hold
  capacitor block, clock generator and bias are simulated as schematics with
  estimated wire loads.
- Extraction is capacitance only. Resistance and inductance of the wiring are
  not in any figure.
- Noise is not simulated in transient. The noise row is the .noise estimate
  described above.
- Mismatch was run on the rows that name seeds (offset at slow_cold, the boost
  rows at four corners), not on the settling, wake-up or model rows.
- The corners are the four of the sign-off. The crossings of process with
  other supply and temperature ends, and the skewed sf and fs process, are in
  the corner crossings note, run once on the final circuit outside CI.
- The model's parameters at each corner come from its own block runs. The
  model was compared with the transistors on the 0.6 V steps, and its
  490 kHz spur-free range with the transistors' on nine phases of the same
  sine, not on the same 4096 samples. Noise is not in the model.
- The sequencer's flow was timed by OpenSTA on its own extracted parasitics.
  The flow's GDS was checked with the kit's KLayout main and extra decks, not
  for density or by LVS.
- The drawn hold amplifier's DRC ran without the density and antenna rules.
