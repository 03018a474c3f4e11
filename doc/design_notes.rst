Design notes
============

Failures met while the first circuit was built, with their cause and the fix
that was taken. Figures are from the schematic.

Hold amplifier
--------------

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

Stability deck lost its vectors
   Vectors made in one plot were gone after the next analysis. One pair of
   Tian runs now serves all three loops, and vectors are named through
   ``$curplot``.

Noise spectrum in another plot
   ``onoise_spectrum`` lives in a different plot from ``onoise_total``. The
   deck keeps both plot names.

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
   share because each kit flip-flop leaks about 20 nA there.
