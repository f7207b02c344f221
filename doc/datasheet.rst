grorx receiver lane
===================

grorx is one receiver lane in SKY130 for a lossy board channel at 1.6 Gb/s NRZ. A CML input stage gives the
100 Ω differential termination and a continuous-time equaliser with four boost codes. A half-rate one-tap
decision-feedback equaliser follows, with even and odd summers, four StrongARM slicers (data and error in each
half), each with its own trim DAC, and SR latches. Transistor 1:4 demultiplexers give eight data and eight
error decisions on a 200 MHz word clock, and the logic ``rx_digital`` builds a 16-bit word at 100 MHz. The
logic trims every slicer, adapts the tap and the error threshold and picks the boost code by itself, and holds
the trained codes through idle.

The analog lane runs on the kit's 1.8 V devices. The even summer, its tap DAC, its data slicer and that
slicer's trim DAC form the drawn cell ``slice``, used for both halves. Every other block is a schematic with
estimated wire loads.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Parameter
     - Value
     - Note
   * - Supply ``vdd``
     - 1.71 to 1.89 V
     - 1.8 V ±5 %, one supply for the lane, the logic's cells on their own 1.8 V rail
   * - Temperature
     - −40 to 105 °C
     - junction
   * - Data rate
     - 1.6 Gb/s NRZ
     - half-rate sampling on an 800 MHz clock
   * - Data input
     - 100 Ω differential, coupled by 100 nF on the board
     - the benches launch 800 mVppd PRBS7 from a 100 Ω source with 60 ps edges through the project's own
       channel model (14.0 dB loss at 800 MHz). After power-up both capacitors charge to the input common
       mode through the CTLE's ``xrcm`` (20.5 kΩ), a time constant of 4.1 ms and at most 4.9 ms at the kit's
       high resistor corner and 105 °C (from the kit's resistor model, not from a run). The diode ``xdcm``
       only adds restoring current, so the pins' distance from their level falls at least as fast as through
       the resistor alone, and 1.2 V falls below 20 mV within 4.1 time constants (20.2 ms). ``start`` is
       written no sooner than 25 ms after ``vdd`` has risen, which leaves room for a 10 % capacitor tolerance.
   * - Clock input ``ckp``, ``ckn``
     - 800 MHz differential, coupled by 100 nF
     - 800 mVppd from a 100 Ω source with 60 ps edges, phase set by the host
   * - Word clock
     - 200 MHz from the lane's divider
     - clocks ``rx_digital``; it keeps running in idle

No compliance with a standard is claimed.

Lane pins
---------

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Pin
     - Direction
     - Function
   * - ``rxp``, ``rxn``
     - in
     - data input at the pads, with pad and ESD
   * - ``ckp``, ``ckn``
     - in
     - 800 MHz clock input
   * - ``en``
     - in
     - bias enable (``bias_en`` of the logic); low in idle
   * - ``b0``, ``b1``
     - in
     - CTLE boost code
   * - ``short``
     - in
     - shorts the CTLE input pair for the offset trim
   * - ``te0`` to ``te4``, ``tes``; ``to0`` to ``to4``, ``tos``
     - in
     - tap-1 codes of the even and odd halves, magnitude and sign
   * - ``cde*``, ``cee*``, ``cdo*``, ``ceo*``
     - in
     - trim codes of the data and error slicers of each half, seven magnitude bits and sign (``*s``)
   * - ``d0`` to ``d7``, ``e0`` to ``e7``
     - out
     - data and error decisions, four of each half, change after the falling edge of ``ck200``
   * - ``ck200``, ``ck200b``
     - out
     - 200 MHz word clock and its complement
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V and ground

Logic ports
-----------

``rx_digital`` runs on the 200 MHz word clock alone. Reset is asynchronous and is released on the word clock
through two flip-flops, and every output is 0 or 1 from the assertion of reset on. Every code pin is sign and
magnitude, and so are the manual and pin code registers. Inside the logic and in the trained code registers,
codes are two's complement.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 46

   * - port
     - width
     - direction
     - function
   * - ``clk``
     - 1
     - in
     - 200 MHz word clock
   * - ``rst_n``
     - 1
     - in
     - asynchronous reset, low true
   * - ``data``, ``err``
     - 8 each
     - in
     - decisions of the data and error slicers, captured on the rising edge
   * - ``edges``
     - 8
     - in
     - decisions of the edge slicers in the bit order of ``data``, one demultiplexer slot (2 UI) late, captured
       with ``data``
   * - ``word``
     - 16
     - out
     - received bits, oldest in bit 0
   * - ``word_valid``
     - 1
     - out
     - high for one clock as each ``word`` is given
   * - ``bias_en``
     - 1
     - out
     - lane bias, low before the first start and in idle
   * - ``short``
     - 1
     - out
     - input short, asserted through the coupling wait and the trim
   * - ``boost``
     - 2
     - out
     - CTLE boost code
   * - ``tap_e``, ``tap_o``
     - 6 each
     - out
     - tap-1 codes, sign in bit 5
   * - ``trim_de``, ``trim_ee``, ``trim_do``, ``trim_eo``
     - 8 each
     - out
     - trim codes of the four slicers, sign in bit 7
   * - ``pi_d``, ``pi_x``
     - 6 each
     - out
     - data and edge interpolator codes in reflected Gray code, from flip-flops; ``pi_x`` is ``pi_d`` plus
       16 + k, modulo 64, and each moves by at most one step a word clock
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``
     - 6, 16, 1
     - in
     - register port, written on the rising edge
   * - ``reg_rdata``
     - 16
     - out
     - contents of the register at ``reg_addr``, two rising edges after it

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 14 22 8 10 46

   * - address
     - name
     - access
     - reset
     - contents
   * - 0x00
     - ``ctrl``
     - rw
     - 0
     - bit 0 ``start`` (reads 0), 1 ``idle``, 2 ``manual``, 3 ``data_present``, 4 ``check_restart`` (reads 0)
   * - 0x01
     - ``status``
     - r
     - 0
     - bits 3:0 state, 4 ``trim_done``, 5 ``trained``, 6 ``cal_fail``, 8:7 ``cal_slicer``, 9 ``trim_timeout``, 10 ``data_timeout``, 11 ``lms_timeout``, 12 ``level_timeout``, 13 checker locked, 15:14 kept boost code
   * - 0x02
     - ``status2``
     - r
     - 0
     - bit b is ``lvl_sat`` of boost code b, bits 3:0; 4 ``cdr_timeout``, 5 ``cdr_locked``, 6 ``balanced``
   * - 0x03
     - ``couple_wait``
     - rw
     - 12,000
     - wait in word clocks (60 µs) for a bit held by the far end to decay through the short. The board
       coupling's charge after power-up must be complete before ``start``.
   * - 0x04
     - ``settle``
     - rw
     - 8
     - settle count in word clocks, bits 7:0
   * - 0x05
     - ``data_wait``
     - rw
     - 4,096
     - data time-out in units of 64 word clocks
   * - 0x06, 0x07
     - ``check_errors``
     - r
     - 0
     - checker error count, low half and the high half taken when the low half was last read
   * - 0x08, 0x09
     - ``check_bits``
     - r
     - 0
     - bits checked, low half and the high half taken when the low half was last read
   * - 0x0A
     - ``cdr_ctrl``
     - rw
     - 1
     - bit 0 ``cdr_enable``
   * - 0x0B
     - ``kp``
     - rw
     - 4
     - proportional step in sixteenths of a code, bits 2:0
   * - 0x0C
     - ``ki``
     - rw
     - 1
     - frequency step in 1/1024 of a code a word clock, bits 2:0
   * - 0x0D
     - ``manual_k``
     - rw
     - 0
     - k with ``manual`` set, bits 4:0 in two's complement, held to −8 to +8
   * - 0x0E
     - ``cdr_code``
     - rw
     - 0
     - a write loads bits 5:0 as the data interpolator's code; a read gives its code in binary
   * - 0x0F
     - ``cdr_frequency``
     - r
     - 0
     - frequency register in 1/1024 of a code a word clock (3.8 ppm), sign-extended
   * - 0x10 to 0x16
     - manual codes
     - rw
     - 0
     - boost, ``tap_e``, ``tap_o``, ``trim_de``, ``trim_ee``, ``trim_do``, ``trim_eo``, in sign and magnitude as the pins take them
   * - 0x18 to 0x1E
     - pin codes
     - r
     - 0
     - the codes on the pins, same order
   * - 0x1F
     - ``k``
     - r
     - 0
     - the k that the loop uses, the trained k or ``manual_k`` with ``manual`` set, sign-extended
   * - 0x20 + 8 × b + n
     - trained codes of boost code b
     - r
     - 0
     - n = 0 to 3 trims ``de``, ``ee``, ``do``, ``eo``, 4 ``tap_e``, 5 ``tap_o``, 6 median level, 7 data level

Trained codes read back sign-extended to 16 bits, and the manual and pin codes are in sign and magnitude,
with the sign in bit 5 of a tap and bit 7 of a trim. Levels are in sixteenths of a trim DAC step. State
codes are 0 ``off``, 1 ``couple``, 2 ``trim``, 3 ``wait_data``, 4 ``adapt``, 5 ``select``, 6 ``run``,
7 ``fail``, 8 ``lock`` and 9 ``search_k``, in four bits. Slicers are numbered 0 ``de``, 1 ``ee``, 2 ``do``
and 3 ``eo``. A count is read low half first. The read of the low half takes the high half with it, and a
carry between the two reads then cannot split the count. Address 0x17 reads 0.

``cdr_timeout`` is set when the lock state ends without a balanced verdict, ``cdr_locked`` when it ended on
one, and ``balanced`` follows the lock detector, whose verdict on the last 64 word clocks comes every 16. A
verdict is balanced when the proportional moves up and down differ by at most 8 and number at least 16.

Idle and wake
-------------

Writing ``idle`` drops ``bias_en``, which turns off every tail current of the data path, and holds every
trained code. The 800 MHz clock, the clock buffer, the divider and the demultiplexers have no bias and keep
running, so the word clock and ``rx_digital`` keep running in idle and the checker keeps time with the far
end. Leaving idle needs no retraining. The lane draws 1.68 mA in idle and 7.5 mA running at tt (transistor
idle run below).

Two figures cover the wake. The specification's row is the model's: the bias wake time is taken from a
transistor step of ``bias.en`` with every consumer attached, and the logic, trained on the model, counts
the word clocks from leaving idle to the first error-free word. The transistor idle run (``make idle``) is
its witness. It runs the whole lane at tt with the extracted cell and the codes that the logic trained on
the model, holds ``en`` low for 1,005 ns with data and clock running, and counts the word clocks from the
rise of ``en`` to the first word from which every later word is error-free.

Characteristics
---------------

Every figure below comes from one run, the clean-clone ``.ci/run`` of commit bf33efc (``signoff run`` on
``signoff/grorx.toml`` and ``signoff/slice.toml``), unless its row names a recorded make target or an
earlier run. The clean-clone run of commit 493f992, on the same circuits, logic and model, gave the same
value for every row of its specification table. The CTLE gain rows and the offset statistics were not read again from that run and come from
the clean-clone run of commit 10b73fb, whose circuits of the front end and slicers are the same. Source
names what was simulated: the bit-level model, schematics, or the extracted netlist of the drawn ``slice``
(both lane halves) with the other blocks as schematics. ngspice's devices make no noise in a transient, so
a transistor run gives the bits it checked and no error rate.

.. list-table::
   :header-rows: 1
   :widths: 30 22 26 22

   * - Parameter
     - Condition
     - Value
     - Source
   * - PRBS7 bit errors, transistor lane
     - tt, ss, ff, trained codes
     - 0 in 272 bits at each corner (296 by the bench's own compare)
     - extracted
   * - PRBS7 bit errors, lane at boost code 0
     - ss, tap trained at that code
     - 0 in 272 bits; taps 13 and 13, where the model's eye peaks (round(h1 / step) = 9); model eye within 4.6 %
     - extracted
   * - Bits simulated in the idle run
     - tt, ``make idle``
     - 160 before idle and 512 after the wake, 0 errors
     - extracted
   * - Inner eye at the even summer output
     - tt, ss, ff
     - 447, 504 and 379 mV; 0.92, 0.87 and 0.93 UI
     - extracted
   * - Energy per bit, lane supply, clock buffers included
     - 1.6 Gb/s, tt, ss, ff
     - 8.64, 8.00 and 9.28 pJ/bit, without the clock path
     - extracted
   * - Model eye against the transistor lane
     - tt, ss, ff
     - 4.0, 4.1 and 8.8 %
     - model and extracted
   * - CTLE boost at 800 MHz over DC
     - ss, codes 0 to 3
     - 2.94, 5.25, 8.06 and 10.13 dB (9.93 dB at code 3 and −40 °C)
     - schematic, loaded by the extracted cell
   * - CTLE DC gain
     - ss, codes 0 and 3
     - 1.69 and −2.50 dB
     - schematic, loaded by the extracted cell
   * - Differential return loss to 800 MHz, pad and ESD included
     - tt, ss, ff
     - 25.8 dB at tt, 20.0 dB at ss (the least)
     - schematic, loaded by the extracted cell
   * - Raw slicer offset at the summer input, σ over 20 mismatch samples
     - tt, ss, ff
     - drawn data slicer 10.2, 9.5 and 10.0 mV, schematic error slicer 7.9, 7.9 and 7.8 mV
     - extracted and schematic
   * - Raw slicer offset, worst of either slicer
     - 20 samples at each of tt, ss, ff
     - 25, 23 and 29 mV
     - extracted and schematic
   * - Trimmed offset, worst of either slicer
     - 20 samples at each of tt, ss, ff
     - 3.25, 3.25 and 2.25 mV (limit 10, stretch 6)
     - extracted and schematic
   * - Trimmed offset, mean and σ
     - 20 samples at each of tt, ss, ff
     - 2.40 and 0.45, 2.50 and 0.49, 1.88 and 0.35 mV
     - extracted and schematic
   * - Trim DAC step and range at the summer input
     - tt, ss, ff
     - 2.78, 3.14 and 2.38 mV; 427, 488 and 352 mV each way
     - extracted and schematic
   * - Tap-1 loop, ``ck_o`` edge to 90 % of the tap step
     - tt, ss, ff (ss at −40 °C)
     - 505 ps at ss (500 ps at −40 °C), 122 ps before the next ``ck_e`` edge
     - extracted
   * - Slicer clock duty cycle and skew
     - tt, ss, ff
     - 49.3 to 50.2 %, −1.8 to −1.4 ps
     - schematic clock buffer, loaded by the extracted cell
   * - Demultiplexer sampling margin
     - ss, ff
     - 433 and 514 ps, no word out of order
     - schematic
   * - Wake, word clocks from leaving idle to error-free words
     - tt, ss, ff
     - 28, 32 and 26 (limit 64), and the same at +300 ppm
     - model, bias wake from transistors (113, 134 and 99 ns)
   * - Wake, transistor witness
     - tt, en low for 1,005 ns, ``make idle``
     - 10 word clocks (the model gives 28)
     - extracted
   * - Long-run eye width and voltage margin
     - 10⁶ bits a point, tt, ss, ff, ``make longrun``
     - 0 errors at the trained point at each corner; width 0.77, 0.75 and 0.79 UI with no error (0.71, 0.68 and 0.72 UI at an estimated 10⁻¹²); voltage margin 226, 257 and 200 mV (212, 242 and 190 mV at 10⁻¹²)
     - model, 10 ps rms jitter assumed, fits of the run of 10b73fb
   * - Interpolator DNL, INL and glitches
     - tt, ss, ff, 64 codes up and down, up to 300 ps of pin skew
     - DNL 0.16, 0.28 and 0.33 LSB; INL 0.28, 0.57 and 0.70 LSB; no glitch
     - schematic ``clkin``, ``div2``, two ``pi`` and two ``pibuf``
   * - Interpolated clocks
     - tt, ss, ff
     - duty 50.1 to 51.6 % (``ck_e``) and 49.8 to 50.8 % (``ck_o``), skew −1.6 to 8.8 ps, quadrature within 2.1 ps, least swing 485 mVppd at ss
     - schematic
   * - Clock path power, two ``pi`` and two ``pibuf``
     - tt, ss, ff
     - 7.77, 6.66 and 9.06 mW (plan 4.5 mW at tt)
     - schematic
   * - Clock recovery lock, worst of eight starts at ±4 to ±16 steps
     - tt, ss, ff
     - 228, 132 and 148 word clocks (limit 256)
     - model and RTL
   * - Clock recovery at ±300 ppm and with sinusoidal jitter
     - tt, ss, ff; 1.5 UIpp at 100 kHz, 0.15 UIpp at 1 and 20 MHz, each at +300 ppm
     - 0 errors in 2,001,220 and 3,001,820 bits at each corner
     - model and RTL, 10 ps rms random jitter on the far end
   * - Jitter tolerance, largest sinusoidal jitter with 0 errors in 10⁶ bits at +300 ppm
     - tt, ss, ff; 100 kHz to 50 MHz, ``make longrun``
     - 8 UIpp at 100 kHz, 0.71 UIpp at 1 MHz, at least 0.42 UIpp (ss at 5 MHz) up to 50 MHz
     - model and RTL, 10 ps rms random jitter, ``tests/cases/jtol.csv``
   * - Logic bench
     - Icarus around the model at tt
     - 0 failures in 21 cases, 0 unknown output bits after reset
     - RTL
   * - Logic setup and hold slack, slow and fast corners, 5 % derate
     - ss 1.60 V 100 °C, ff 1.95 V −40 °C
     - setup +0.197 ns at ss and +1.057 ns at ff; hold +0.504 and +0.119 ns
     - routed layout, stock flow
   * - Logic detailed-route violations, cell area, power
     - 200 MHz word clock
     - 0 violations; 86,598 µm² of cells; 6.73 mW at tt in ``run`` and 10.45 mW while training, 11.7 mW at ff with the flow's default switching activity
     - routed layout, stock flow
   * - ``slice`` drawn cell
     - DRC, LVS
     - no violation in Magic or KLayout, LVS match, 11,010 µm², 1,232 fF of extracted wiring
     - layout

Known limits
------------

- A transistor run of 272 bits proves no low error rate. Error rates come only from the model and are
  estimates, with the noise and jitter that the long-run record and the model bench state.
- The transistor lane still takes its sampling clock from the bench through ``clkbuf``, at a phase set from a
  transistor pulse response. ``clkin``, ``div2``, ``pi`` and ``pibuf`` are built and met their rows in the
  ``pi`` bench, and ``rx_cdr`` locks and tracks on the bit-level model at every corner, but the lane through
  the interpolators with the loop closed in transistors is not part of the sign-off yet.
- The two interpolators and their buffers draw 7.77 mW at tt against the plan's 4.5 mW.
- At the crossed corners (``make crossed``, schematic) the interpolator misses ``pi_dnl`` and ``pi_inl`` with low
  res and cap (0.63 and 1.41 LSB at ff and 105 °C, 0.92 and 2.06 LSB at ss), and its deck stops at ff with
  high res and cap.
- The channel is the project's own model, and no compliance with a standard is claimed.
