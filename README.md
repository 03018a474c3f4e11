# Bleska

Bleska is a track-and-hold hard macro for the 10-bit SAR converter of a
low-power microcontroller on IHP SG13G2. It samples a 0.24 to 0.84 V input on
a 3 pF cap_cmim hold capacitor with bottom-plate timing, cancels the offset of
its amplifier by autozero in track, and drives the converter's 2 pF sampling
array in hold through a flip-around connection. The hold amplifier is a
single-stage current-mirror OTA whose tail current is boosted by the rectified
difference of its load currents, so its quiescent tail of about 8 uA can slew
with several times that current. Every device is sg13_lv or a kit passive, and
the macro runs from 1.08 to 1.32 V over -40 to 85 C. A SystemVerilog sequencer
releases the bias on enable and raises ready once the first held sample is
valid.

```
             +-------------------------------------------------------------+
  vin ------>| bleska_switch --a--+                                        |
             |   (bootstrapped)   |  bleska_holdcap                        |
             |                    +--||--x---+---- autozero ----+          |
             |                       3 pF    |                  |          |
             |                 flip a-out    +-- inn            |          |
             |        vcm --ref-- y -------- inp  bleska_holdamp out ------+--> vout
             |                   3 pF             (boosted tail)  | 2.5 pF |
  iref ----->| bleska_bias ---- ibias, vcm -----------------------+        |
  clk_s ---->| bleska_clockgen --- phi1, phi1e, phi2 to the switches       |
  clk_c ---->| bleska_sequencer (switched rail) --- bias_en to the blocks  |
  en ------->|                                  --- ready ---------------->|--> ready
             +-------------------------------------------------------------+
```

## Results

Figures are from the CI run of `.ci/run` on a clean clone of commit 8c40f9f on
2026-12-26. The CI runs on the tree of commit 23db84e, which changed documents
only, and on a clean clone of d082b62, whose extraction writes the core's
capacitors in one order (design notes, extraction that changed with every
build), printed the same figure for every row below at the precision shown,
with the same corners and seeds. In
`signoff run signoff/bleska.toml` every whole-circuit bench simulates the hold
amplifier as its extracted layout and the other blocks as
their schematics, the model bench takes its parameters from block runs of the
same cells at the same corner, and the sequencer's benches and flow run once;
`signoff run signoff/bleska_holdamp.toml` simulates the extracted core alone.
Each figure is the worst over the corners tt, slow_cold, slow_hot and
fast_hot, and over the 40 mismatch seeds where the row has them, unless the
row names fewer. The run ended in SIGNOFF OPEN for the whole circuit, with
every failing item on the pending list, and SIGNOFF PASS for the drawn core.
Rows that are missed are listed with their reasons and best figures in
`signoff/pending`. The datasheet, `doc/datasheet.rst`, gives the minimum,
typical and maximum of each row. The margin is the distance of the worst
figure from its limit, as a share of the limit. Each binding row aims at 10%
inside its limit. Five rows are met short of that aim: the boost loop gain
(2.8%) and the active current (2.6%) since the replica-biased cascode legs
(design notes, attempts on the output stacks), the noise (3.2%) as before this
work, the boosted phase margin (9%, slow_cold) and `en` to `ready` (6%,
which leaves 2.5% for the converter clock's tolerance stated in the pin
table).

| row | figure | limit | worst | margin | status |
|---|---|---|---|---|---|
| function_typical | 0.6 V step held 400 ns into hold, against its settled value, tt | at most 0.3 mV | 0.028 mV | 91 % | met |
| function | settled held value against the input at 0.24, 0.54 and 0.84 V | at most 15 mV | 0.80 mV (fast_hot) | 95 % | met |
| settling | as function_typical, every corner | at most 0.3 mV | 0.189 mV (slow_hot) | 37 % | met |
| transfer_inl | endpoint-fit INL of the held value, 13 levels in an order that jumps | at most 0.29 mV | 0.291 mV (slow_hot) | missed by 0.2 % | missed |
| offset | held offset with pedestal, mean and 3 sigma of 40 seeds, slow_cold | within 15 mV | -0.173 mV (mean -0.097 mV, sigma 0.025 mV) | 99 % | met |
| boost | peak over quiescent output current, 40 seeds | at least 4 | 5.24 (fast_hot seed 22) | 31 % | met |
| idle_tail | quiescent OTA tail, 40 seeds | at most 10 uA | 8.72 uA (fast_hot seed 12) | 13 % | met |
| boost_loop_gain | loop gain A, each direction fully switched, 40 seeds | 0.75 to 1 | 0.771 (slow_cold seed 39) | 2.8 % | met |
| boost_release | tail 3 us after a kick against the tail before it, 40 seeds | at most 10 % | 4.12 % (slow_hot seed 35) | 59 % | met |
| boost_tail_ratio | peak over idle tail along the stability bench's DC step | at most 20 | 7.55 (fast_hot) | 62 % | met |
| noise | held-output noise at 85 C, estimate from .noise and kT/C | at most 150 uV | 145.2 uV (fast_hot) | 3.2 % | met |
| phase_margin_idle | OTA loop, track and hold connections, idle, worse of array open and connected | at least 60 deg | 66.8 deg (fast_hot) | 11 % | met |
| phase_margin_boosted | hold connection, tail at its boosted peak, worse of array open and connected | at least 45 deg | 49.2 deg (slow_cold) | 9 % | met |
| open_loop_gain | lowest open-loop gain, out from 0.24 to 0.84 V | at least 66 dB | 44.4 dB (fast_hot) | missed by 33 % | missed |
| wakeup | en to ready | at most 2 us | 1.883 us (slow_cold) | 6 % | met |
| wakeup_settling | first held sample after ready, against its settled value, both step directions | at most 0.3 mV | 0.093 mV (slow_hot) | 69 % | met |
| wakeup_vcm | vcm at ready, against its settled level | at most 0.1 mV | 0.070 mV (slow_cold) | 30 % | met |
| vcm_recovery | vcm at the sampling edge of a track after a full-scale hold (stretch) | at most 0.05 mV | 0.279 mV (slow_cold) | missed by 457 % | missed |
| startup | ready after every bias line settled within 1 % | at least 0 us | 0.746 us (fast_hot) | - | met |
| active_current | supply current at 1 MS/s, tt, routed sequencer with its wire capacitance | at most 60 uA | 58.4 uA | 2.6 % | met |
| powerdown_current | supply current, en low, clocks and iref stopped, fast_hot, routed sequencer | at most 300 nA | 182 nA | 39 % | met |
| x_headroom | lowest level of x while a hold settles, plate at the previous sample | at least 0.05 V | 0.083 V (fast_hot) | 66 % | met |
| array_start_settling | held value 400 ns into a hold after a plate reset, 2 nA drawn or fed, slow_cold, slow_hot, fast_hot | at most 0.3 mV | 0.217 mV (slow_hot) | 28 % | met |
| model_agreement | held value at 400 ns, model against extracted transistors, 0.6 V steps, tt | at most 0.3 mV | 0.023 mV | 92 % | met |
| model_agreement_corners | as model_agreement, every corner (stretch) | at most 0.3 mV | 0.161 mV (slow_hot) | 46 % | met |
| model_settling | held value 400 ns into each hold of a 4096-sample full-scale sine against the model's settled value, tt | at most 0.3 mV | 0.00004 mV | 100 % | met |
| sfdr | spur-free range of held samples of a 490 kHz full-scale sine, model, tt (stretch) | at least 66 dB | 52.6 dB | missed by 20 % | missed |
| track_linearity | the same sine held at nine phases, transistors, four corners (stretch) | at least 66 dB | 50.3 dB (slow_hot) | missed by 24 % | missed |
| switch_resistance | input switch resistance, 0.24 to 0.84 V, slow corners (stretch) | at most 400 Ohm | 218.5 Ohm (slow_hot) | 45 % | met |
| sequencer_bench | failures of the Verilator bench around the model and of the Icarus reset test | 0 | 0 | - | met |
| sequencer_unknowns | outputs unknown after reset, Icarus, RTL and kit-cell netlist | 0 | 0 | - | met |
| flow_setup_slack | worst setup slack of the routed sequencer, slow Liberty, 5 % derate | at least 0 ns | 61.56 ns | - | met |
| flow_hold_slack | worst hold slack, fast Liberty, 5 % derate | at least 0 ns | 0.118 ns | - | met |
| flow_violations | routing, DRC and antenna violations of the routed sequencer | 0 | 0 | - | met |
| latchup_ties | N+ regions of the drawn core farther than 20 um from a tie (LU.b) | 0 | 0 | - | met |
| wide_metal_spacing | wide-metal spacing violations of the drawn core | 0 | 0 | - | met |
| phase_margin_boosted_drawn | as phase_margin_boosted, extracted core alone | at least 45 deg | 49.2 deg (slow_cold) | 9 % | met |
| drawn core | DRC errors, LVS, area (bleska_holdamp configuration) | no errors, a match | 0 errors, match, 8302 um2 | - | met |
| faults | planted faults of the whole-circuit configuration | each caught | all five caught: boost_mirror_runaway, tail_reference_units, tie_strips_at_row_ends, sequencer_synchronous_clear and clock_gate_on_en | - | met |

The routed sequencer's die is 8072 um2 (87.36 x 92.4 um), with 539 um2 of
cells without fill. The hold bench prints the settling error at 100, 200 and
300 ns beside the 400 ns figure, so that a slow doublet shows; in the same run
the worst were 116.8 mV, 5.57 mV and 0.885 mV, all at slow_hot.

The CPU time of each bench in that run, one ngspice thread a run and one
process at a time in each command bench, is given below, as
`scripts/bench_times.tcl` reads it from the sign-off's logs, beside the CI
run of 0e3d12f before this work.

| bench | runs | CPU minutes | before | change |
|---|---|---|---|---|
| array_start | 3 | 8.4 | 5.9 | the array draws and feeds its current in two more reset holds |
| boost | 160 | 23.0 | 18.7 | none to the deck |
| flow | 1 | 0.2 | 0.3 | |
| hold | 4 | 22.6 | 9.9 | 13 transfer holds, 13 us more a run |
| layout_rules | 1 | 0.0 | 0.0 | |
| model | 4 | 13.2 | 7.2 | 13 settled transfer levels in the hold path |
| noise | 4 | 0.2 | 0.1 | |
| offset | 40 | 19.1 | 16.1 | none to the deck |
| powerdown | 1 | 0.2 | 0.2 | |
| sequencer | 1 | 0.4 | 0.4 | |
| stability | 4 | 9.6 | 2.9 | both load states, stack voltages, DC steps on seven amplifiers |
| supply | 1 | 2.8 | 0.7 | the routed kit cells in place of d_cosim |
| switch | 2 | 0.1 | 0.1 | |
| track | 4 | 9.8 | 2.6 | four corners, nine phases in place of twelve |
| wakeup | 4 | 10.4 | 3.7 | two fresh wake-ups, one each step direction |
| all benches, whole circuit | 231 | 120.1 | 68.8 | |
| stability, drawn core alone | 4 | 7.4 | 3.5 | as stability |

`make all` took 1.4 CPU minutes, the stock flow of the sequencer included.
The faults check rebuilds the circuit for each planted fault and reruns its
row. The boost runaway fault now fails the row boost_tail_ratio of the
stability bench, four runs, in place of boost_loop_gain over 160 boost runs,
and the sequencer's clock gate brings a fifth fault on the logic bench. The
whole `.ci/run`, from the package check to the offset statistics, used
140.8 CPU minutes (user and system time of the run and all its children, read
by `/usr/bin/time -v`), over the 120 core-minutes that CI is given, and took
28.3 minutes of wall time. The two benches whose decks did not change,
offset and boost, took 19% and 23% more CPU time than in the run of 0e3d12f,
so part of the rise is the machine's; that share was not measured. In the CI
run of d082b62, with no deck changed, the benches took 141.5 CPU minutes for
the whole circuit and 8.9 for the drawn core alone, as
`scripts/bench_times.tcl` read them, and the whole run used 164.4 CPU minutes
(`/usr/bin/time -v`) in 31.8 minutes of wall time. The overrun is listed in
`signoff/pending`.

![hold waveform at tt](doc/hold_waveform.png)

The plot is written by `make sim` (schematic, tt), here on the sources of
commit 0e3d12f, and copied to `doc/`.

## Pins

| pin | direction | description |
|---|---|---|
| `vin` | in | 0.24 to 0.84 V, from a source of up to 1 kOhm |
| `vout` | out | held sample into the converter's 2 pF array, which is connected from 60 ns to 400 ns into hold |
| `clk_s` | in | 1 MHz sample clock, high for track, 50% duty |
| `clk_c` | in | 16 MHz converter clock, counted by the sequencer |
| `iref` | in | 1 uA reference current into the pin and on to `vss` while `en` is high. It may stop while `en` is low, and a reference left flowing then returns to `vss` on top of the power-down current |
| `en` | in | high to run, low for power-down, and may rise only after `vdd` is within 1.08 to 1.32 V |
| `ready` | out | high once the next held sample is valid |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

Hold begins at the 50% point of the falling `clk_s` edge at the pin. The held
value is valid 400 ns later. `ready` rises 1.88 to 1.94 us after `en` (29
converter clocks after the two-stage synchroniser, depending on the clock's
phase), and the first falling `clk_s` edge may follow it by 5 ns. The
sequencer does not watch the supply. With `en` tied to a supply that ramps
from 0 V over 5 us, `ready` rose at 1.06 V at slow_cold and the first sample
was 9.0 mV off (`tclsh scripts/simulate.tcl benches/blocks/supply_ramp.sp
slow_cold`, schematic).

The converter's sampling array must be open in track. It may connect to `vout`
60 ns after hold begins, when `out` has slewed to the sample at slow_hot, and
it leaves at 400 ns. In track a 0.8 pF capacitor inside the macro joins the
2.5 pF noise capacitor on `out` in its place. The array's switch may leak at most 7 nA into or out of `vout`
while it is open, with its plate anywhere from `vss` to `vdd`, because the
amplifier autozeroes in track with that current on `out`, and its
on-resistance may reach 8 kOhm. The benches switch the array through a kit
transmission gate of that kind: a 4/0.13 um NMOS and a 16/0.26 um PMOS, which
leak 7.0 nA into `vout` (plate at `vdd`) and 5.6 nA out of it (plate at `vss`)
at fast_hot, and stay under 7.9 kOhm across the span at slow_cold. A 40/80 um
gate at minimum length leaks 170 nA at fast_hot and moved the held value after
a reset plate by 1.3 mV. The array's plate may start a hold at the previous
sample, or reset to `vss` or to `vdd`. The `array_start` bench resets it to
`vss` before a 0.84 V sample and to `vdd` before a 0.24 V sample, and gives
the figures below (extracted core, the CI run named under Results).

| corner | settling error | lowest `x` | highest `x` | charge lost, `vss` and `vdd` reset |
|---|---|---|---|---|
| slow_cold | 0.023 mV | -0.007 V | 0.933 V | 0.012 fC and 0.064 fC |
| slow_hot | 0.042 mV | -0.017 V | 0.933 V | 0.149 fC and 0.274 fC |
| fast_hot | 0.076 mV | 0.103 V | 1.158 V | 0.085 fC and -0.087 fC |

A plate reset to `vss` pulls `x` below the 0.05 V that the hold bench keeps
with the plate at the previous sample, for 12 to 16 ns at slow_cold and
slow_hot, and below `vss` by up to 17 mV for under 6 ns at slow_hot (read from
the bench's waveforms of that run). A junction at `x` is that far from
conducting, `x` loses at most 0.27 fC, which is 0.09 mV on the 3 pF hold
capacitor, and the settling row holds at every corner that the row runs, so
both resets are accepted.

## Using it

On a machine with the tools below, two commands do all the set-up. The first
checks and installs the Debian packages that the build uses, builds the
sequencer for d_cosim, and runs the whole circuit at typical, printing the
simulated time every ten seconds for about two minutes. The second runs the
project's tests.

```
make sim
make test
```

The tools are ngspice 45 with the kit's PSP models, Verilator (through
ngspice's `vlnggen` for d_cosim, and for the model), Icarus Verilog, Yosys,
Tcl 8.6 with tcllib, gnuplot, KLayout's Python module for the layout rule
measurement, and the OpenROAD flow scripts with OpenROAD and KLayout for the
sequencer's layout. `PDK_ROOT` must point at a tree that holds `ihp-sg13g2`,
`FLOW_HOME` at the flow scripts' `flow` folder, and `PYTHON_EXE` at a Python
that imports `klayout.db`. `scripts/setup.sh`, which `make sim` and `.ci/run`
call, installs the Debian packages (tcl, tcllib, make, patch, g++,
gnuplot-nox, rsync, time) and fails when a tool or a path is missing.

| command | what it does |
|---|---|
| `make sim` | checks the set-up, then the whole circuit at typical: prints the held values and writes `build/sim/hold_waveform.png` |
| `make test` | the tests of the project's measurement code, Tcl and the layout rule script |
| `make all` | builds the sequencer for d_cosim, its netlist of kit cells, the drawn core, the routed sequencer and the model |
| `make model` | verilates the real-number model and its bench into `build/model/` |
| `make model-defaults` | runs the model bench at tt on the extracted core and writes the model's defaults from it |
| `make layout` | draws the hold amplifier with Magic, extracts it, and writes `doc/layout_holdamp.png` |
| `make flow` | places and routes the sequencer with the stock OpenROAD flow and writes its routed netlist of kit cells |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn core, and fails on any violation |
| `make datasheet` | draws the datasheet's curves into `doc/` from the sign-off run in `build/signoff/bleska` (`RUN_FOLDER` and `OUT_FOLDER` choose others) |
| `make sequencer` | the sequencer in d_cosim at tt, and its netlist of kit cells at fast_hot: wake-up, clear and leakage |
| `tclsh scripts/crossings.tcl BENCH CORNER` | one bench at a corner crossing on the extracted core, with its figures (corner crossings note) |
| `tclsh scripts/supply_meters.tcl --write` | writes the supply bench's metered copy of the top netlist again, which `make test` requires after any change to `spice/bleska.spice` |
| `signoff run signoff/bleska.toml` | the sign-off of the whole circuit, with the extracted core, the model, the sequencer's benches and its flow |
| `signoff run signoff/bleska_holdamp.toml` | the sign-off of the drawn core alone: DRC, LVS, area and the stability bench |

The datasheet, `doc/datasheet.rst`, gives the macro's characteristics and the
model's use.

`signoff` is the sign-off command that the project needs. It is installed on
the design machines and is not part of this repository. Its last line is the
verdict, and only SIGNOFF PASS is signed off. Items that are not met yet are
listed, each with its reason, in `signoff/pending`, and the run then ends in
SIGNOFF OPEN.

## Drawn core

The hold amplifier is drawn by `layout/bleska_holdamp.tcl` from the kit's
Magic device generators, in ten rows with their own substrate and well ties.
The input pair is common-centroid (ABBAABBA) with a dummy at each end, the
load, sense and output copies of each mirror are interdigitated with their
diodes, and each boost mirror shares its row with its diode. The replica of
the input device below the first boost diode has a row and a well of its own,
since its well sits on its source. Devices are wired by Metal2 stubs to Metal3
tracks between the rows and Metal4 trunks across them. The core is
56.71 x 131.40 um (7451 um2).

`make layout` writes the GDS and the extracted netlist under `build/layout/`.
The extraction merges parallel fingers into one device with `m`, so that the
whole-circuit benches, which all simulate this netlist, run about as fast as
on the schematic. The sign-off checks the netlist against the schematic and
against Magic's own extraction.

![drawn hold amplifier](doc/layout_holdamp.png)

## Layout rules

Two rules of the kit are measured on the drawn core by the project's own
script as well as by the kit's DRC. It is run with the Python that has
KLayout's module, on a GDS file and the name of a cell in it:

```
$PYTHON_EXE scripts/layout_rules.py build/layout/bleska_holdamp.gds bleska_holdamp
```

N+ is Activ outside pSD and nSD:block, and a substrate tie is Activ under pSD.
Both count only outside NWell and PWell:block, as in the kit's derivations.
LU.b requires every point of N+ to lie within 20 um of a tie. The distance is
Euclidean, and a ring of ties reaches inward as well as outward. An N+ region
is one violation when any part of it lies farther away. The kit's deck flags
only regions that lie wholly beyond 20 um.

A line is wide where a square wider than the given width fits inside it, and
the space rule applies to any metal beside the wide part over the given
parallel run. Only the drawing datatype of each layer is read.

| layer | wide above (um) | parallel run above (um) | least space (um) | kit rule |
|---|---|---|---|---|
| Metal1 | 0.30 | 1.0 | 0.22 | M1.e |
| Metal1 | 10.0 | 10.0 | 0.60 | M1.f |
| Metal2 to Metal5 | 0.39 | 1.0 | 0.24 | Mn.e |
| Metal2 to Metal5 | 10.0 | 10.0 | 0.60 | Mn.f |
| TopMetal2 outside IND | 5.0 | 50.0 | 5.0 | TM2.bR |

The script prints these figures:

| figure | meaning |
|---|---|
| `lub_violations` | N+ regions with any part farther than 20 um from a tie |
| `lub_worst_um` | largest distance from a point of N+ to its nearest tie, 0 without N+, `inf` with N+ but no tie |
| `wide_spacing_violations` | sum of the counts below |
| `wide_spacing_metal1` to `wide_spacing_metal5`, `wide_spacing_topmetal2` | gaps on that layer that break a rule in the table, each gap counted once |

Distances are resolved to 0.01 um. The script exits with status 1 and a
message when the file is missing or unreadable, when the cell is absent, and
when the cell has none of the layers Activ, pSD, NWell, Metal1 to Metal5 and
TopMetal2. `make test` writes the drawn cases of
`tests/cases/layout_rules_cases.py` into `build/tests/layout_rules/` and checks
the figures of each, just inside and just outside every rule.

Note that the kit's KLayout deck flags M1.e, Mn.e, Mn.f and TM2.bR only where
a narrow line faces a wide one. Two wide lines that are too close pass it,
because in its separation check of a metal layer against its own wide lines
the metal edge that lies on each wide edge shields that edge.

## Real-number model

`model/bleska_model.sv` is a real-number SystemVerilog model of the macro with
the pins of `bleska`, the analog ones as `real`. It instantiates the
sequencer's RTL, so `ready` and the bias follow the same count. Its parameters
are plusargs. Their defaults are written into the model by
`scripts/model_defaults.tcl` from the model bench's run at tt on the extracted
core (`make model-defaults`), and the model bench gives every corner its own
from block runs in the same sign-off run. The datasheet describes the
equations, the parameters and the agreement with the transistors.

The `model` bench (`scripts/model_bench.tcl`) runs the input switch bench, an
amplifier deck (`benches/model/amplifier.sp`: output currents, boost build-up,
track sweep, loads and hold loop) and a hold-path deck
(`benches/model/hold_path.sp`: settled held error at 13 levels from 0.24 to
0.84 V taken in an order that jumps, bias settling) through the sign-off's
models and cells, runs the
model on the 0.6 V steps and on a 4096-sample 490 kHz full-scale sine, and
runs the whole circuit on the same steps (`benches/model/steps.sp`).

| figure | meaning |
|---|---|
| `parameter_NAME` | each model parameter, in SI units |
| `agreement_mv` | worst of the step up and the step down, model against transistors, 400 ns into hold |
| `agreement_first_mv`, `agreement_step_up_mv`, `agreement_step_down_mv` | each hold, signed |
| `settle_error_mv` | worst held value 400 ns into hold against the model's settled value over the sine record |
| `sfdr_db` | spur-free range of the held samples of the sine |

## Sequencer benches

The `sequencer` bench (`scripts/sequencer_bench.tcl`) builds and runs two
benches from the sources. `benches/sequencer/bleska_reset_test.sv` runs in
Icarus on the RTL and on the synthesised netlist of kit cells, from unknown
flip-flops in five cases (clock running, stopped low or high, `en` high at
power-up, clock unknown during the clear), and counts every output that is
unknown after the clear. `benches/sequencer/bleska_sequencer_tb.sv` runs in
Verilator around the model, with 300 events from a fixed seed: `en` pulses,
glitches shorter than the synchroniser, re-enables in mid-count, short drops
and clock stops, with `clk_s` at 1 MHz and a random input. Each failure is
printed with its time and the requirement that it breaks.

| check | requirement |
|---|---|
| `late_ready` | `ready` within 2 us of `en`, where the clock ran throughout |
| `slow_clear` | `ready` low at once when `en` falls |
| `ready_while_off` | `ready` never high while `en` is low |
| `early_ready` | `ready` only after every bias line has settled, 1.2 us after `en` |
| `wrong_count` | `ready` on the 31st converter clock after `en` |
| `held_error` | first held sample after `ready` within 15 mV of its input, 400 ns into hold |
| `unsettled_hold` | first held sample after `ready` within 0.3 mV of its value at the end of the hold |
| `unchecked` | the bench fails when no deadline or held sample was checked |

`failures` is the sum of the Verilator bench's failures and the reset test's,
and `unknown_outputs` counts the outputs found unknown after a clear.

## Sequencer flow

The sequencer is placed and routed by the stock OpenROAD flow scripts for
ihp-sg13g2, which `make flow` runs through `flow/run.tcl` with the settings of
`flow/config.mk` and the constraints of `flow/constraint.sdc`, into
`build/flow/`. The flow repairs timing at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners and fills the rows with fill cells only,
because decap cells would leak in power-down. The clock `clk` has a period of
62.5 ns, and every delay is derated by 5% (0.95 early, 1.05 late). Paths from
`en` are false, because `en` clears both registers and only the first
synchroniser stage holds a D input that differs from its reset value when `en`
is released.

The die is 87.36 x 92.4 um with a core of 53.76 x 56.7 um. The stock power
grid needs 53.6 um of core in each direction for its TopMetal straps, and its
ring lies up to 16.5 um outside the core.

The flow's own Verilog leaves out the fill cells, so `flow/run.tcl` writes the
netlist again from the final database and types it out with
`scripts/cell_netlist.tcl` as `build/flow/bleska_sequencer.spice`, fill cells
included. Every fill cell of the kit has a SPICE subcircuit, which is empty.
The powerdown bench simulates this netlist.

The `flow` bench runs `scripts/flow_figures.tcl` on the final database and
layout. It times each corner in an openroad session of its own, on parasitics
that OpenRCX extracts from the final database, with the same constraints.

| figure | meaning |
|---|---|
| `setup_slack_ns` | worst setup slack with the slow Liberty |
| `hold_slack_ns` | worst hold slack with the fast Liberty |
| `violations` | sum of the three counts below |
| `router_violations` | the detailed router's last count, which its report must list one by one |
| `antenna_violations` | `check_antennas` on the routed wires |
| `drc_markers` | markers of the kit's KLayout main and extra decks on the flow's GDS |
| `area_um2` | die area |
| `core_area_um2` | core area |
| `cell_area_um2` | area of the standard cells without fill |

The script exits with status 1 and prints no figure when a file is missing,
when openroad or KLayout stops or a deck does not reach its end, when
`check_setup` finds an unclocked or unconstrained part, when a net has no
extracted parasitics, and when the router's count and report disagree.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit for each block, the top level `bleska.spice` and the d_cosim wrapper of the sequencer |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `model/` | the real-number model of the macro |
| `flow/` | the OpenROAD flow script of the sequencer, its settings and constraints |
| `benches/` | plain ngspice decks, one for each bench of the sign-off, the block decks of the model bench in `benches/model/` with the model's own bench, and the sequencer's benches in `benches/sequencer/` |
| `scripts/` | Tcl: build, synthesis, the runner behind `make sim`, and the measurements that the benches call. Python: the layout rule measurement |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their inputs and the generator of the drawn rule cases in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | datasheet and its curves, design review, design notes and the corner crossings |
