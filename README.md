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
             |                   3 pF             (boosted tail)  |  1 pF  |
  iref ----->| bleska_bias ---- ibias, vcm -----------------------+        |
  clk_s ---->| bleska_clockgen --- phi1, phi1e, phi2 to the switches       |
  clk_c ---->| bleska_sequencer (switched rail) --- bias_en to the blocks  |
  en ------->|                                  --- ready ---------------->|--> ready
             +-------------------------------------------------------------+
```

## Pins

| pin | direction | description |
|---|---|---|
| `vin` | in | 0.24 to 0.84 V, from a source of up to 1 kOhm |
| `vout` | out | held sample into the converter's 2 pF array |
| `clk_s` | in | 1 MHz sample clock, high for track, 50% duty |
| `clk_c` | in | 16 MHz converter clock, counted by the sequencer |
| `iref` | in | 1 uA reference current into the pin and on to `vss`, also in power-down |
| `en` | in | high to run, low for power-down |
| `ready` | out | high once the next held sample is valid |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

Hold begins at the 50% point of the falling `clk_s` edge at the pin. The held
value is valid 400 ns later. `ready` rises 1.63 us after `en` (25 converter
clocks after the two-stage synchroniser), and the first falling `clk_s` edge
may follow it by 5 ns.

## Results

RESULTS_TABLE

## Using it

The tools are ngspice 45 with the kit's PSP models, Verilator (through
ngspice's `vlnggen` for d_cosim), Yosys, Tcl 8.6 with tcllib, and gnuplot.
`PDK_ROOT` must point at a tree that holds `ihp-sg13g2`.

| command | what it does |
|---|---|
| `make all` | builds the sequencer for d_cosim and its netlist of kit cells |
| `make sim` | the whole circuit at typical: prints the held values and writes `build/sim/hold_waveform.png` |
| `make test` | the tests of the project's Tcl measurement code |
| `signoff run signoff/bleska.toml` | the sign-off |

`signoff` is the sign-off command that the project needs. It is installed on
the design machines and is not part of this repository. Its last line is the
verdict, and only SIGNOFF PASS is signed off. Items that are not met yet are
listed, each with its reason, in `signoff/pending`, and the run then ends in
SIGNOFF OPEN.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit for each block, the top level `bleska.spice` and the d_cosim wrapper of the sequencer |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | plain ngspice decks, one for each bench of the sign-off |
| `scripts/` | Tcl: build, synthesis, the runner behind `make sim`, and the measurements that the benches call |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the Tcl code, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | design review and design notes |
