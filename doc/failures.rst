Design failures
===============

Each entry is a failure met while the lane was designed, with its cause and its fix. Figures name the run
that showed them.

CTLE and bias
-------------

Tail headroom at ss
   The first 40 µm input pair ran at 0.38 V of overdrive and left 0.27 V across the tails. The pair was
   widened to 100 µm, the input common mode raised and the tail units given a lower saturation voltage, which
   leaves 0.18 V of margin at ss (``ctle`` scratch runs at ss).

Boost of the lowest code too high
   Switching resistors alone against a fixed 2 pF gave 4.0, 5.0, 7.3 and 9.7 dB, so code 00 boosted too much.
   Capacitors switched to ground for each code bit and a fixed capacitor cut to 0.85 pF give 2.1, 4.4, 7.1
   and 9.5 dB at tt (``signoff sim ... ctle``, schematic).

Input common mode followed the supply
   A divider from vdd set 1.096 V at ss and 1.21 V at ff. A resistor into a diode-connected NMOS holds
   1.155 to 1.179 V over the three corners.

Output common mode at ff
   With 190 Ω loads the output sat 0.243 V below vdd at ff, outside its window. 215 Ω loads give 0.269 V.

Bias start-up overshoot and slow wake
   Pulling the PMOS gate to ground overshot to 120 to 165 µA, and pulling it to the NMOS gate through long
   mirrors took 170 ns. Shorter PMOS mirrors with the pull to the NMOS gate wake in 54 to 71 ns without
   overshoot. The CTLE's own tail gates took 114 to 131 ns to charge from 20 µA until the tail units were cut
   to 2.4/0.3 µm, which brings its wake to 63 to 83 ns.

Input short too weak
   The first transmission gate was 1.2 kΩ on. It was widened to about 150 Ω, which costs 0.3 to 0.8 dB of
   return loss when off.

Summer and tap DAC
------------------

Output common mode out of its window with a code-dependent DAC
   The res_high_po spread times a fixed mirrored current, plus the DAC's own common-mode shift, put the
   output 211 mV below vdd at ff and code 0 and more than 400 mV below at ss and full code. Every DAC bit that
   is off is now steered into a matched dump pair that splits it between both outputs, so the load current is
   the same at every code and the output stays 270 to 367 mV below vdd.

Steering pair starved at ss
   Narrow steering devices carrying 0.41 mA pulled the DAC's common source to 0.28 V and pushed its tails into
   triode, so full code gave ±125 mV instead of ±165 mV at ss. Full scale was cut to 0.27 mA with a 610 Ω
   load and wider steering devices, which leaves the common source near 0.55 V.

Tap loop over budget
   With 1.5 µm NAND devices the SR latch took 336 ps for its two gates and the loop took 600 ps at ss. The
   latch devices were widened to 6 µm, and ``tap_loop`` now gives 392 ps at ss.

Slicer, trim DAC and SR latch
-----------------------------

Decision flipped by the latch load
   With the NAND latch straight on the StrongARM nodes, a 20 mV input decided the wrong way at tt, because
   the NAND input capacitance depends on the stored state. Two inverters now buffer each side.

Hysteresis at ss
   At 105 °C the precharge left the latch nodes about 7 mV apart, depending on the last decision, which gave
   ±7 mV of hysteresis. PMOS equalisers across both node pairs during precharge bring it under 0.2 mV.

Residual at trim code 0
   Home paths had one or two switches depending on the sign, which left 0.4 mV at code 0. Every path now
   passes exactly one switch.

Trim pair stronger than the main pair
   The trim common mode sat 58 mV above the summer's, so the trim pair was 1.3 times stronger than the main
   pair, steps were near 4 mV at tt and code 127 could not be reached. A shared resistor carrying the
   constant DAC current now sets the trim common mode to the summer's.

Clock and demultiplexer
-----------------------

Termination at 200 Ω
   A res_high_po with ``mult=4`` simulated as one resistor, 200 Ω a leg. Four separate instances in parallel
   give 50 Ω.

Clock skew and duty cycle
   The first inverter chains gave ±33 ps of skew and 52.6 % duty cycle at ss, because their rise and fall
   delays differ. Weak cross-coupled inverters between the two paths bring this to 7.6 ps and 50 ± 0.55 %.

Divider too late
   ``ck400`` came 310 to 360 ps after ``ck_o`` at tt, which put the demultiplexer's sampling near the end of
   its window at ss. Larger clock inverters in the ``dff``, a single-stage driver and a pass gate matching the
   inverted output fixed it.

Race in the second divider stage
   Clocked from ``ck400``, the 200 MHz edges fell where the first demultiplexer stage changes. The stage is
   now clocked from ``ck400b``, and a realigning ``dff`` was added in ``demux4``.

Lane
----

No operating point at ff
   With its AC-coupled inputs at the common mode, the clock receiver rests at mid-rail, where the divider's
   toggle loop has no stable operating point, and ngspice's gmin and source stepping both fail at ff. The lane
   bench now holds one state of the receiver's cross-coupled stage for the operating point only
   (``.ic`` on its inner nodes), as a real receiver resolves either way.
