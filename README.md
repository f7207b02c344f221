# grorx

grorx is one receiver lane for the line-side ports of a small switch or retimer chip in SKY130. It takes a
lossy board channel from the pad to a 16-bit word at 1.6 Gb/s NRZ, on the kit's 1.8 V devices at 1.8 V ±5 %
from −40 to 105 °C. The front end is a CML input buffer merged with the CTLE: one stage gives the 100 Ω
differential termination and the equalisation, with its degeneration resistor and capacitor switched in four
boost codes. Behind it sits a half-rate one-tap DFE with even and odd CML summers, four StrongARM slicers with
trim DACs and SR latches, and transistor 1:4 demultiplexers clocked from an 800 MHz bench clock. The logic,
`rx_digital`, trims every slicer, adapts the tap and picks the boost code by itself, on a bit-level model
at each corner, and the transistor lane then runs on the codes that it found.

The clock and data recovery is built in its blocks. `clkin` receives a 1.6 GHz bench clock, `div2` makes
800 MHz quadrature from it, and two CML phase interpolators (`pi`, 64 codes in Gray code) with their
CML-to-CMOS buffers (`pibuf`) give the data and edge clocks. `rx_cdr`, a bang-bang loop in `rx_digital`,
steers both codes from Alexander votes on two edge slicers. The loop locks and tracks on the bit-level model at
every corner, and the clock path meets its rows in the `pi` bench. The transistor lane itself still takes its
800 MHz clock through `clkbuf`: the lane through the interpolators, with the loop closed through ngspice's
`d_cosim`, runs outside CI only and is on the pending list.

```
 rxp/rxn ─► ctle ──┬─► summer e (+tap_dac ◄ d odd) ──┬─► slicer de (+trim_dac) ─► sr_latch ─────────► demux4 ─► data[3:0]
 (pad,ESD)  term,  │                                 └─► slicer ee (+trim_dac) ─► sr_latch ─────────► demux4 ─► err[3:0]
            boost  └─► summer o (+tap_dac ◄ d even) ──┬─► slicer do (+trim_dac) ─► sr_latch ─► dff ─► demux4 ─► data[7:4]
                                                      └─► slicer eo (+trim_dac) ─► sr_latch ─► dff ─► demux4 ─► err[7:4]
 ckp/ckn 800 MHz ─► clkbuf ─► ck_e, ck_o ─► slicers; ck_e ─► odd retiming dff; ck_o ─► divider ─► 400, 200 MHz ─► demux4
 bias (en) ─► every tail current of the data path
 data[7:0], err[7:0] @ 200 MHz ─► rx_digital ─► word[15:0] @ 100 MHz; codes, short, bias_en ─► lane
```

The clock path as the `pi` bench runs it, with its own always-on `bias`:

```
 ckp/ckn 1.6 GHz ─► clkin ─► div2 ─► I, Q 800 MHz ─┬─► pi (pi_d[5:0], Gray) ─► pibuf ─► ck_e, ck_o
                                                    └─► pi (pi_x = pi_d + 16 + k) ─► pibuf ─► ck_xe, ck_xo
 edges[7:0] (edge slicers on the CTLE output) ─► rx_cdr in rx_digital ─► pi_d, pi_x
```

## Results

Every figure below comes from one run, `.ci/run` in a clean clone of commit 493f992 with an empty HOME, which
runs `signoff run` on `signoff/grorx.toml` and `signoff/slice.toml` side by side
(`build/signoff/grorx/spec/table.md` and `build/signoff/slice/spec/table.md` hold the whole tables). Both
halves of the lane, the tap loop, the offset, trim, CTLE and input benches and the model fit simulate the
extracted netlist of `slice`, the drawn cell, which each bench's cells file holds as extracted by Magic,
although signoff's status column reads "met on the schematic" for every row of this configuration. The
other blocks are schematics with estimated wire loads. The lane's codes are the ones that `rx_digital` found
on the bit-level model at the same corner, with the model fitted from block simulations of that run.
`signoff/slice.toml` ended in SIGNOFF PASS and `signoff/grorx.toml` in SIGNOFF OPEN, and the run exited 0
after 66 minutes. Every specification row of `signoff/grorx.toml` was met except `cdr_lane_lock` and
`cdr_phase_agreement` (the lane through the interpolators is not the committed lane yet) and the plan's
`pi_power_tt`, and four of its five planted faults were caught. The bias start-up fault failed `wake` at tt
and ss but left the model bench without a figure at ff, so signoff did not count it
(`grorx:faults:bias_wake`). Each of these is on the pending list. `signoff` is the project's sign-off tool, and only a run whose last line is
SIGNOFF PASS is signed off. The datasheet (`doc/datasheet.rst`) gives every figure with its source.

| row | limit | figure | source |
|---|---|---|---|
| `prbs_tt`, PRBS7 errors at tt | 0 | 0 errors, 272 bits checked by the logic's PRBS7 checker (296 by the bench's own compare) | extracted `slice` |
| `prbs_bits_tt` | ≥ 254 bits | 272 | extracted `slice` |
| `prbs_corners`, PRBS7 errors at every corner | 0, extracted | 0 errors in 272 bits at each of tt, ss and ff | extracted `slice` |
| `eye_height_ss`, inner eye at the even summer output | ≥ 60 mV at ss, extracted | 504 mV | extracted `slice` |
| `eye_width_ss` | ≥ 0.4 UI at ss, extracted | 0.87 UI | extracted `slice` |
| `energy_tt` (stretch ≤ 18) | ≤ 26 pJ/bit | 8.64 pJ/bit, without the clock path | extracted `slice` |
| `model_agreement`, model eye against the lane | ≤ 20 % | 4.0, 4.1 and 8.8 % at tt, ss and ff | model against extracted `slice` |
| `ctle_boost_ss` | ≥ 7 dB | 10.13 dB | CTLE schematic, loaded by extracted `slice` |
| `return_loss` | ≥ 12 dB | 19.97 dB at ss, the least of tt, ss and ff (up to 25.81 dB) | CTLE schematic, loaded by extracted `slice` |
| `offset_trimmed` (stretch ≤ 6 mV) | ≤ 10 mV | 3.25 mV, worst of 60 samples (tt, ss and ff), stretch met | extracted `slice` and schematic error slicer |
| `offset_raw` (recorded) | none | 60 samples from 1 to 21 mV | extracted `slice` and schematic error slicer |
| `offset_trimmed_drawn` (`signoff/slice.toml`) | ≤ 10 mV | 3.25 mV, the same 60 samples | extracted `slice` |
| `wake`, word clocks from leaving idle to error-free words | ≤ 64 | 28, 32 and 26 at tt, ss and ff | model, bias wake from a transistor step of `bias.en` |
| `pi_dnl`, `pi_inl` | ≤ 0.5 LSB, ≤ 1 LSB | 0.16, 0.28 and 0.33 LSB; 0.28, 0.57 and 0.70 LSB at tt, ss and ff | `clkin`, `div2`, two `pi` and two `pibuf` schematics |
| `pi_glitch`, edges missing, added or moved over 1.5 LSB in one step | 0 | 0 at every corner, up and down through every quadrant and the wrap with up to 300 ps of pin skew | same |
| `cdr_lock`, word clocks to lock from the worst of eight starts | ≤ 256 | 228, 132 and 148 at tt, ss and ff | model and `rx_digital` in Icarus |
| `cdr_ppm_errors`, `cdr_ppm_bits` | 0, ≥ 2,000,000 | 0 errors in 2,001,220 bits at +300 and −300 ppm, every corner | same |
| `jtol_errors`, `jtol_bits` | 0, ≥ 3,000,000 | 0 errors in 3,001,820 bits (1.5 UIpp at 100 kHz, 0.15 UIpp at 1 and 20 MHz, each at +300 ppm), every corner | same |
| `wake_ppm`, wake at +300 ppm | ≤ 64 | 28, 32 and 26 at tt, ss and ff | same |
| `cdr_lane_lock`, `cdr_phase_agreement` | | **not run in CI**: the lane through the interpolators is not the committed lane (pending). Outside CI its `cdr` bench locked in 18 word clocks from 8 steps late at ss and in 33 from 8 early at ff, 0 errors in 320 and 208 bits | branch lane, extracted `slice` |
| `logic_failures`, `logic_cases`, `logic_unknown_outputs` | 0, ≥ 6, 0 | 0 failures in 21 cases, 0 unknown output bits | Icarus, model at tt |
| `flow_setup_slack`, `flow_hold_slack` | ≥ 0 ns at slow and fast, 5 % derate | setup +0.197 ns at slow and +1.057 ns at fast; hold +0.504 and +0.119 ns | routed `rx_digital`, stock flow |
| `flow_violations`, `flow_derate` | 0, ≥ 5 % | 0 violations, 5.00 % (read back from the timer's written SDC); 86,598 µm² of cells | routed `rx_digital` |
| `slice` DRC, LVS | 0 errors, match | no violation in Magic's full rules or the kit's KLayout deck, LVS match, 11,010 µm², 1,232 fF of wiring | drawn `slice` |

A 272-bit run proves no low error rate, and ngspice's devices make no noise in a transient. The model states
its noise (0.98, 1.08 and 0.91 mV rms referred to the summer input at tt, ss and ff, slicer and front end
together). Its clock recovery runs add 10 ps rms of random jitter on every far-end edge and no jitter on the
sampling clocks. The lane's eye at tt, ss and ff is 447, 504 and 379 mV and the model's 465, 524 and 413 mV.
The energy is 8.64, 8.00 and 9.28 pJ/bit. The sixteen capture flops of the logic sit on their own supply in
the lane deck, so the energy counts the lane alone, clock buffers included. The clock path is not in the
committed lane, and its two interpolators and two buffers alone draw 7.77 mW at tt in the `pi` bench, which
would add about 4.9 pJ/bit. The routed logic draws 6.73 mW at tt in `run` and 10.45 mW while training
(11.7 mW at the fast corner with the flow's default activity), beside the lane's 13.8 mW, and is not part of
the energy row.

Long runs on the model (`make longrun`, 10⁶ bits a point with the trained codes, each corner's fitted noise
and 10 ps rms of jitter assumed) give an eye 0.77, 0.75 and 0.79 UI wide with no error in 10⁶ bits at tt, ss and ff (0.71, 0.68 and 0.72 UI at an estimated 10⁻¹² error rate) and a voltage margin of 226, 257 and 200 mV (212, 242 and 190 mV at 10⁻¹²), with 0 errors at the trained sampling point at every corner (`tests/cases/longrun.csv`, fits of an earlier CI run, not remade with the clock recovery). These are model estimates. The transistor idle run
(`make idle`, `tests/cases/idle_tt.json`) on the present cell woke in 10 word clocks at tt after 1,005 ns with
`en` low, with 0 errors in 160 bits before idle and 512 after, against 28 from the model.

![bathtub](doc/bathtub.png)

![eye at tt](doc/eye_tt.png)

![eye at ss](doc/eye_ss.png)

Both eyes are those of the lane benches of the CI run above, at the even summer output with the extracted
`slice` (`make plots` with that run's build folder).

The plan's own budgets are rows of `signoff/grorx.toml` beside the specification's, from the same run:

| row | limit | figure | source |
|---|---|---|---|
| `tap_loop_ss`, tap-1 loop at ss | ≤ 560 ps | 505 ps | two extracted `slice` cells |
| `tap_loop_step_ss`, full tap step in that run | ≥ 150 mV | 342 mV | extracted |
| `tap_loop_slack_ss`, `ck_o` to `ck_e` interval less the loop | ≥ 0 ps | 122 ps | extracted |
| `tap_loop_ss_cold`, tap-1 loop at ss and −40 °C | ≤ 560 ps | 500 ps | extracted |
| `clk_duty_e`, `clk_duty_o`, clock duty cycle at the slicers | 47 to 53 % | 49.3 to 50.2 % at tt, ss and ff | clock buffer schematic, loaded by extracted `slice` |
| `clk_skew`, `ck_o` against half a period after `ck_e` | ±15 ps | −1.8 to −1.4 ps | same |
| `iq_error`, quadrature of `div2` at the interpolators | ±10 ps | 1.6, 2.1 and 1.3 ps at tt, ss and ff | `pi` bench schematics |
| `pi_duty_e`, `pi_duty_o`, interpolated clocks' duty | 47 to 53 % | 50.1 to 51.6 % and 49.8 to 50.8 % | same |
| `pi_skew`, interpolated `ck_o` against half a period after `ck_e` | ±15 ps | −1.6 to 8.8 ps | same |
| `pi_swing_ss`, least interpolator swing into `pibuf` | ≥ 400 mVppd | 485 mVppd (403 at ss and −40 °C, outside CI) | same |
| `pi_power_tt`, two `pi` and two `pibuf` | ≤ 4.5 mW | **missed**: 7.77 mW (pending) | same |
| `ctle_boost_ss_cold`, boost at ss and −40 °C | ≥ 7 dB | 9.93 dB | CTLE schematic |
| `dfe_errors_ss`, `dfe_bits_ss`, lane at boost code 0 with its trained tap | 0, ≥ 254 | 0 errors in 272 bits | extracted `slice` |
| `dfe_model_agreement_ss` | ≤ 20 % | 4.6 % | model against extracted `slice` |
| `dfe_tap_error_ss`, trained tap against the tap of the model's largest eye | ±3 steps | 0 (taps 13 and 13, the model's eye peaks at 13; round(h1 / step) gives 9 from h1 of 53.7 mV and a 5.72 mV step, because the tap settles late in the UI) | extracted and model fit |
| `trim_step`, trim step at the summer input | 2 to 4 mV | 2.78 mV at tt, 3.14 at ss, 2.38 at ff | drawn and schematic trim DACs |
| `trim_range`, trim range each way at the summer input | ≥ 300 mV | 427 mV at tt, 488 at ss, 352 at ff | drawn and schematic trim DACs |
| `demux_margin`, demultiplexer sampling margin | ≥ 100 ps | 433 ps at ss, 514 ps at ff | schematic |
| `demux_order`, words out of order | 0 | 0 at ss and ff | schematic |

Four of the five planted faults were caught in the same run: a slipped CTLE boost decode fails
`ctle_boost_ss`, a sign slip in the LMS update and swapped early and late votes in `rx_cdr` (`cdr_vote_swap`) each fail
`logic_failures` (10 of 21 cases), and two swapped quadrant lines in `pi` fail `pi_inl` (21 to 22 LSB). A
bias start-up device on the wrong node gave a wake of 86 word clocks at tt and ss, but at ff it also left the
clock path's own reference dead, the fit refused the clock path's delay tables, and `wake` had no figure
there, so signoff did not count the fault as caught (pending). One wrong lane name in the summer's layout
script fails the LVS of `slice` in `signoff/slice.toml`.

### The drawn slicer's precharge

The first extraction of `slice` missed the trimmed offset (13.75 mV in one of 60 samples) and the trim
step (4.21 mV at tt), because the drawn data slicer kept 13 to 17 mV of its last decision at ss. Its latch
nodes and input-pair drains carry about 7.4 fF of wiring each, which the first precharge devices could not
restore within the 0.55 ns low phase. The four precharge devices are now twice as wide (`doc/failures.rst`),
the trimmed offset is 3.25 mV worst and the raw sigma of the drawn slicer fell from about 12 to 10 mV.

### Training at each corner

The model bench prints, for each boost code, the median "1" level that the tap adaptation tracks, the inner
level at which one "1" in sixteen falls below (the level that the logic compares) and the model's eye. Every
corner keeps boost code 3. The median level varies little with boost (240 to 270 mV at tt), while the inner
level and the eye grow by about 40 % from code 0 to code 3, so the inner level separates the codes far
better. The logic case `median_against_inner` covers a lane in which the median level favours code 0.

| corner | boost code | median level (mV) | inner level (mV) | model eye (mV) |
|---|---|---|---|---|
| tt | 0, 1, 2, 3 | 245, 266, 243, 266 | 175, 209, 209, 245 | 297, 372, 376, 465 |
| ss | 0, 1, 2, 3 | 275, 313, 287, 317 | 203, 257, 260, 283 | 353, 466, 493, 524 |
| ff | 0, 1, 2, 3 | 243, 253, 218, 242 | 164, 193, 179, 221 | 278, 338, 323, 413 |

Trained codes on the lane: boost 3 at every corner, taps (even, odd) of (1, 1), (1, 1) and (1, 2) at tt, ss
and ff, data trims 0, and error slicers at −79 and −77, −80 and −78, and −82 and −80 (trim minus threshold).
At boost code 0 and ss the taps are 13 and 13. The clock recovery locked at mean codes 57.2, 16.4 and 1.7
with k = −2 at every corner. These figures are from the model bench and the lane bench of the CI run (model
fitted on the extracted cell). The model has no mismatch, so the trims that it trains do not carry the drawn
slicer's systematic offset.

![training trace](doc/training_trace.png)

### Crossed corners

`make crossed` runs the short benches and the `pi` deck once, outside CI, at ss devices and −40 °C, ff devices
at 105 °C and 1.71 V, ss devices with low res and cap, and ff devices with high res and cap, from signoff's
netlists with the extracted `slice`, and runs `trim` and `offset` at two clock duty cycles (47 and 53 %) at tt,
ss and ff. Its record is `tests/cases/crossed_corners.csv`, whose header gives the circuits' digests and each
bench's CPU time, and every judged row of the short benches passes. The trim step is 2.08 mV at ss and −40 °C
and 2.04 mV at ff with high res and cap, against the 2 mV floor, with ranges of 317 and 311 mV. The duty cycle
moves the trim step and the trimmed offset by 0 mV and the trim zero by 0.06 mV at tt. The `pi` deck meets
`pi_dnl`, `pi_inl` and `pi_glitch` only at ss and −40 °C (0.31 LSB, 0.39 LSB and no glitch edge, with
403 mVppd). With low res and cap the DNL and INL are 0.63 and 1.41 LSB at ff and 105 °C and 0.92 and 2.06 LSB
at ss, repeating every quadrant, and at ff with high res and cap the transient stopped 2 ps in with too small a
time step, so that crossing has no `pi` figure. `pi_power_tt`, judged at every crossing like the other rows,
fails at all three that ran (6.0 to 8.5 mW against 4.5). These figures come from one `make crossed` run of
5,333 CPU seconds (1,018 of them in `pi`) on the circuits of commit dbbc4e6.

### Benches and their cost

Wall time of each bench in the same full run, with both configurations side by side on 8 cores (seven for
`signoff/grorx.toml`, one for `signoff/slice.toml`), read from the run folders' files, and the CPU time that
each command bench prints. The decks run on one thread each and do not log their CPU time. The model fit
runs its front-end deck beside its other decks, so a `model`, `lane` or `dfe` run can hold more than one
core for part of its time.

| bench | corners | samples | CPU minutes a run | wall minutes a run | start (minute) | time-out |
|---|---|---|---|---|---|---|
| `flow` | none | 1 | 60.8 (two threads) | 41.0 | 0 | 95 |
| `lane` | tt, ss, ff | 1 | 21.1, 19.9, 30.9 | 24.1, 22.7, 32.6 | 0 | 120 |
| `logic` | none | 1 | 3.6 | 3.0 | 0 | 10 |
| `offset` (lane configuration) | tt, ss, ff | 20 each | not logged | 0.6 mean, 1.4 most | 0.4 | 30 |
| `model` | tt, ss, ff | 1 | 13.7, 13.1, 18.0 (fit and recovery on two threads) | 11.2, 10.4, 14.0 | 14 | 45 |
| `pi` | tt, ss, ff | 1 | not logged | 6.3, 5.2, 6.9 | 23 | 20 |
| `dfe` | ss | 1 | 18.7 | 18.0 | 25 | 75 |
| `tap_loop` | tt, ss, ss at −40 °C, ff | 1 | not logged | 1.5, 1.4, 2.0, 2.8 | 29 | 30 |
| `trim` | tt, ss, ff | 1 | not logged | 2.2, 2.0, 3.3 | 31 | 30 |
| `demux` | ss, ff | 1 | not logged | 2.6, 2.8 | 32 | 30 |
| `ctle`, `input` | ss (and ss at −40 °C), every corner | 1 | not logged | 1.6, 1.1; under 0.2 | 0 | 30 |

Every bench finished within half of its time-out. The spec runs ended 43 minutes in and the drawn cell's
configuration 37 minutes in, on its one core. The planted faults took 21 minutes after the spec runs: the
bias fault's model runs took 15.9, 6.8 and 14.3 minutes (the one at ff queued until minute 50 behind the
other faults' runs on seven slots) and the quadrant fault's `pi` runs 9.2, 9.2 and 6.2 minutes. With the
unit tests and the layout first, the whole CI run took 66 minutes of wall time, against the 60 allowed
(`ci_time` on the pending list).

## rx_digital

`rx_digital` (`rtl/`) trains the lane, recovers its clock phase and builds its word. It runs on the 200 MHz
word clock alone, which keeps running in idle, and captures `data[7:0]`, `err[7:0]` and `edges[7:0]` on its
rising edge. It drives the two interpolators' codes `pi_d` and `pi_x` from flip-flops, in Gray code. Reset
is asynchronous and is released on the word clock through two flip-flops. Every output is 0 or 1 from the
assertion of reset on.

The word is built in time order, oldest bit in `word[0]`: each word clock adds `data[4]`, `data[0]`,
`data[5]`, `data[1]`, `data[6]`, `data[2]`, `data[7]`, `data[3]`, and `word_valid` is high for one clock in
two. There is no framing, so the word boundary falls where the reset left it.

Its ports and registers are listed in the datasheet (`doc/datasheet.rst`).

Every code pin is sign and magnitude, and so are the manual and pin code registers. Inside the logic and in
the trained code registers, codes are two's complement.

### Clocks

Every register except the reset synchroniser is clocked through an integrated clock gate, so that what
idles draws no clock power. The gate is `sky130_fd_sc_hd__dlclkp` in the flow and a latch-and-gate model in
simulation, chosen by the define `GRORX_ICG`, which only `flow/config.mk` sets.

| gate | registers | clocked |
|---|---|---|
| `main_gate` | capture, word, checker, clock recovery (`rx_cdr`), register reads, start, restart and load strobes | every word clock from the release of reset |
| `register_gate` | settings and manual codes | on register writes |
| `shadow_gate` | the high-half shadows of the two counts | on a read of a count's low half |
| `reduce_gate` | the reduction of the slicer samples to counts | every word clock while training |
| `trainer_gate` | the trainer: sequencer, trim walks, adaptation and every trained code | one word clock in eight while training, outside idle |

The trainer's clock enable is its gate, so every path between its own flip-flops has eight word clocks,
which `flow/rx_digital.sdc` gives as multicycle paths (8 for setup, 7 for hold). Its arithmetic is narrow
and shared. The reduction turns the eight samples of each slicer and word into counts at the full rate, in
adds of four bits or less with a registered carry, and sums them over the eight words of a block. The
trainer takes one block a tick. One adder serves the four trim walks and the two error codes in turn.

### Training

Training starts when `start` is written. After power-up the board capacitors of the data pins charge to the
input common mode through the CTLE's common-mode resistor. This takes milliseconds, longer than `couple_wait`
can hold, so `start` must be written only once the data pins have settled (the datasheet's "Operating
conditions" give the wait). A `start` written as soon as the word clock runs trims the slicers with the CTLE
starved, and the trimmed offset then fails the specification's 10 mV once the pins settle. The sequencer
raises `bias_en`, asserts `short` and waits `couple_wait` word clocks, so that a bit held by the far end
decays through the short and the board capacitors. It then trims the four slicers at each boost code in turn,
starting from code 0 at boost 0 and from the previous boost code's set after that. Each slicer votes on the 32
samples of one block. A slicer with more 1s than 0s steps its code down, one with fewer steps up, and the walk
stops at the code where the majority changes. The code is accepted when the votes at 3 codes below and 3 above
are at least 30 of 32 0s and 30 of 32 1s. Otherwise the walk restarts from the found code, at most three
times, and then the step ends with `trim_timeout`. A slicer whose walk would pass ±127 ends the step with
`cal_fail` and its number in `cal_slicer`. The step also ends with `trim_timeout` after 65,536 word clocks at
one boost code. The slicers take their turns at the adder one a tick, each voting on the block that closes
just before its turn, so a round lasts five ticks (40 word clocks) at the reset settle count.

Every code change discards the blocks in which the lane has not settled. The trainer's codes reach the pins
through its own pin register a tick after the state that makes them, and a block holds the words captured
3 to 10 word clocks before the tick that closes it. A change is therefore followed by ⌈(`settle` + 10) / 8⌉
discarded blocks, three at the reset value of 8, so that no word counted was captured earlier than `settle`
word clocks after the pins moved. A trim round lasts that many blocks and
two more, but never fewer than four.

After the trim, `short` is released and the sequencer waits in `wait_data` with `trim_done` set until
`data_present` is written, or ends with `data_timeout` after `data_wait` × 64 + 8 word clocks.

It then locks the clock recovery in `lock`, at boost code 0 with that code's trim set and the taps at 0.
The state ends when the lock detector reports a balanced window, which it accepts only once the settle's
blocks and ten more (104 word clocks at the reset settle count) have passed since the pins moved, so that
the window judged lies wholly after the move. It sets `cdr_locked` and goes on to the adaptation. Without a
balanced verdict within 512 ticks (4,096 word clocks) the sequencer ends in `fail` with `cdr_timeout`.
With `cdr_enable` cleared the state passes at once.

Each boost code is then adapted with its own trim set, with the clock recovery running. Sign-sign LMS moves each tap by the product of the
sign of its half's error and the sign of the other half's previous decision, and moves one shared error
threshold by the sign of the error, both only on samples whose decision is 1. A block's samples are applied
together. The taps move in sixteenths of a code and the threshold in sixty-fourths, 4 up on a sample above
it and 4 down below it. The pins follow the rounded values, and each change of a rounded value discards the
settle's blocks, two more after a threshold change, because the shared adder takes the two error codes one
a tick. Taps and threshold are averaged over windows of 32 ticks (256 word clocks), and the step ends when
no mean has moved by more than one code since the previous window. The taps are then held at their means,
and the threshold starts from its mean, the median level. It moves up 1 on a sample above it and down 15
below it, in sixty-fourths of a code, so it settles where one "1" in sixteen falls below. The mean of its
last window is the code's data level. Either step that has not settled after 32 windows ends with
`lms_timeout` or `level_timeout` and keeps its means.

An error slicer's code is its trim minus the threshold, saturated at ±127. Once it reaches ±127 the boost
code's adaptation stops and its `lvl_sat` bit is set. The boost codes are then compared one a tick, and the
one with the largest data level among those that did not saturate is kept, the higher code on a tie. If all
four saturated, the sequencer ends in `fail`.

The data slicers sit behind the summer, whose delay the edge slicers on the CTLE output do not see, so the
edge interpolator runs 16 + k codes after the data interpolator and k is trained last. In `search_k` the
level search runs again at the kept boost code with its taps held, once for each k from −8 to +8 in steps
of 2, each starting from the code's median level. The k with the largest unsaturated data level is kept,
against the level that the code was kept with at k = 0, which a k must exceed, and the kept code's data level
becomes that k's. The sequencer enters `run` with the kept code's set, taps and error codes on the pins, and
the PRBS7 checker is restarted.

Writing `start` again restarts training from any state outside idle. `fail` holds every code.

### Clock recovery

`rx_cdr` runs on the word clock outside the trainer. Each word clock it takes Alexander votes on the eight
edges that arrive in it, the last two of the previous word included, and registers the sign of their sum.
The phase accumulator then moves by `kp` in the direction of that sign, and the frequency register moves by
`ki` in the same direction and is added to the phase every word clock. A carry out of the accumulator moves
`pi_d` one step in Gray code, so the code never moves by more than one step a word clock. `pi_x` takes
every move of `pi_d` and walks its own offset of 16 + k codes to a new k at one step in two word clocks.

| loop parameter | unit | reset | range |
|---|---|---|---|
| `kp` | 1/16 step | 4 | 0 to 7 |
| `ki` | 1/1024 step a word clock (3.8 ppm) | 1 | 0 to 7 |
| frequency register | 1/1024 step a word clock | 0 | held within ±536 (±2,045 ppm) |
| k | step | 0 | −8 to +8 |

The loop's code on the pins reaches its votes again about five word clocks later in the model (the lane's
three-word pipeline, the interpolator's word, the capture and the registered vote). The frequency register
is added in three 4-bit parts with registered carries and the phase in four, so the adds stay short after
the vote. Writing `cdr_code` loads a code into the loop and clears the phase fraction, and `manual` gives
the loop `manual_k` in place of the trained k.

The lock detector counts the proportional moves up and down in four windows of 64 word clocks that start
16 word clocks apart, so a verdict comes every 16 word clocks. A window is balanced when its moves up and
down differ by at most 8 and number at least 16. The count matters because a far end in electrical idle
makes no moves, and its windows would otherwise look balanced. Lock is judged on the moves rather than the
code, because at 300 ppm the frequency term alone carries the code about 5 steps in 64 word clocks.

The votes are ignored while `short` is asserted, in idle, without `data_present`, and for 40 word clocks
after `bias_en` rises. In each case the slicers decide on noise, and their votes would walk the frequency
register. The phase keeps turning with the frequency register throughout, so a frequency offset is tracked
through idle.

### Idle and manual codes

While `idle` is set, `bias_en` is low and the trainer's clock is stopped, so no vote, window, count or state
moves and every code is held. The interpolator codes move only with the loop's frequency register. A tick is also skipped when `idle` was set at any time in the block that it
closes. After idle the trainer's clock stays stopped for the settle's discarded blocks, so the first block
that it takes was captured at least `settle` word clocks after `bias_en` rose. The checker holds its counts
while its generator keeps time with the far end. Leaving idle needs no retraining. With `manual` set, the
manual registers drive the boost, tap and trim pins in place of the sequencer, which keeps running
underneath.

### PRBS7 checker

The checker takes `word[15:0]` as the logic gives it, so it also checks the bit order. After a restart it
takes one word as history and locks on the next word whose 16 bits all satisfy x^7 + x^6 + 1 from the
received bits, unless the last 7 bits are all 0. Once locked it runs its own generator and counts each
received bit that differs, so one flipped bit counts once. Each count is added in three parts a clock apart
and saturates at 2^32 − 1. Reading a count's low half copies its high half into a shadow, which the high
address returns, so a count read low half first is never split by a carry.

### Registers

The register map, with each field's reset value, is in the datasheet. `reg_rdata` gives the register at
`reg_addr` two clocks after it. Trained codes read back sign-extended, and the manual and pin codes are in
sign and magnitude, as the pins carry them. Levels are in sixteenths of a trim DAC step, and the state codes run
from 0 `off` to 9 `search_k`, in four bits. The clock recovery's registers sit at 0x0A to 0x0F and its k at
0x1F, and `status2` carries `cdr_timeout`, `cdr_locked` and the detector's `balanced`.

### Logic bench

The `logic` bench (`benches/logic.py`) runs these cases in Icarus under cocotb, with the loops closed around
the bit-level model at its committed typical parameters, and prints `failures`, `cases`, `unknown_outputs` and
`cpu_s`. The model runs in clock recovery mode throughout: it samples at the codes on `pi_d` and `pi_x`, and
`rx_digital` takes its `edges`. A case that fails is counted, and the bench exits non-zero only when it
cannot run. The 21 cases took 139 CPU seconds and 1.2 minutes on two threads (`signoff sim
signoff/grorx.toml logic`), and up to 3.9 minutes on a loaded machine.

| case | what must hold |
|---|---|
| `reset_known` | no output bit is X or Z from the assertion of reset on, through 200 clocks of random inputs and reads of every address |
| `normal_training` | with slicer and CTLE offsets added, each boost code's trims within 2 codes of a bisection on the model, taps within 3 codes of the zero of the sign-sign product on the model's waveform, the kept code and its own set on the pins, no flag, no checker error |
| `offset_beyond_range` | an odd data slicer offset of 1.5 times the trim range ends the trim in `fail` with `cal_fail` and slicer `do`, its code at −127 and held |
| `data_timeout` | without `data_present`, the wait ends with `data_timeout` between `data_wait` × 64 and `data_wait` × 64 + 16 word clocks |
| `late_data` | `trim_done` holds for 5,000 word clocks with the far end idle and 1,000 with it sending, then training completes once `data_present` is set |
| `level_saturates` | boost code 0 with 1.4 times its CTLE gain and the trim DAC at 0.72 of its curve sets `lvl_sat` for that code alone, its level stays in range and is not kept although it is the largest |
| `median_against_inner` | boost code 0 with 1.25 times its CTLE gain has the largest median level but not the largest data level, and the code with the largest data level is kept |
| `idle_wake` | idle drops `bias_en` and holds every code for 400 word clocks, words are error-free within 64 word clocks of leaving it, and the trained codes and state are unchanged |
| `checker_exact` | on manual codes, 13 words with known flipped data bits add exactly that many errors, flipped `err` bits add none, and the pins return to the sequencer's codes when `manual` is cleared |
| `far_end_live` | PRBS7 from the far end through the short ends in a trim within 2 codes of the reference or in `trim_timeout` |
| `far_end_held` | the far end holding its last bit from the start, with the reset value of `couple_wait`, ends likewise |
| `idle_in_wait_data` | idle written with `data_present` in `wait_data` holds the state, every code and the data wait for 1,000 word clocks, twice `data_wait` × 64, and training then completes |
| `idle_at_window_end` | idle set in the last word clock of an adaptation window holds the state, every code, the window and the accumulators for 400 word clocks, and training then completes with no flag |
| `idle_on_vote` | idle set in the last word clock before a trim vote holds the state, every code, the votes and the walks for 400 word clocks, and the trims then end within 2 codes of the reference |
| `lock_plus_300_ppm`, `lock_minus_300_ppm` | with the far end 300 ppm fast or slow, `lock` ends on a balanced verdict with `cdr_locked` (after 320 and 144 word clocks), and over 1,024 word clocks of the adaptation the code drifts, and the frequency register holds, within 20 % of the −0.0768 or +0.0768 steps a word clock that the offset asks for |
| `lock_across_wrap` | with the bench clock's phase set so that the loop locks at code 63.5, the codes of the lock state's last 64 word clocks lie on both sides of the wrap, training completes error-free, and the circular mean of the run's codes lies within 3 steps of the model's lock point at the trained codes |
| `summer_delay_k` | with the summer's pole halved, the search closes every k from −8 to +8, keeps the k with the largest unsaturated level, which is negative and at least one DAC step above the level at k = 0, and the kept code's data level is that k's |
| `no_transitions_timeout` | a far end holding one level ends `lock` in `fail` with `cdr_timeout` after 4,096 word clocks, with the code and the frequency register unmoved |
| `idle_at_300_ppm` | trained at +300 ppm, 200 word clocks of idle leave the frequency register as it was while the code travels what it asks for (within 1.5 steps), and words are error-free within 64 word clocks of leaving idle |
| `counts_across_carry` | both counts, rising by 16 a checked word, read low half first across the carry out of their low halves, are never more than 3 words from the checked words, and read back exactly once idle holds them |

### Flow

`flow/run.sh` runs the stock OpenROAD flow on `rx_digital` with `flow/config.mk` and `flow/rx_digital.sdc`
and then estimates power at tt from the routed netlist with `flow/power.tcl`. `benches/flow.py` reads the
reports. Flip-flops with an enable are mapped to the scan flip-flop, whose multiplexer is the enable
(`flow/cells_enable_hd.v`). Timing is repaired after the clock tree by `flow/post_cts.tcl`, with the port
budgets taken from the tree's mean clock arrival. The trainer's multicycle paths are set on its cells by
name, because a generated clock on its gate made the tree builder delay the whole subtree by several
nanoseconds. The ports are placed on the top and bottom edges only.

Power is given in two modes, with PRBS on `data`, `err` and `edges` and the register port quiet. In `run`
the reduction and trainer clocks are off, and while training the reduction is clocked every word clock and
the trainer one in eight. `rx_cdr` is clocked every word clock in both modes.
The results below are those of the routed logic from `signoff sim signoff/grorx.toml flow -j 2`.

| result | value |
|---|---|
| cells after synthesis | 6,998, of which 1,278 flip-flops and 5 clock gates |
| cells after routing, without fill and tap cells | 7,480 (86,598 µm² with the tap cells) |
| setup slack, slow and fast | +0.197 ns and +1.057 ns, 5 % derate |
| hold slack, slow and fast | +0.504 ns and +0.119 ns |
| route violations | 0 |
| power at tt, `run` and training | 6.73 mW and 10.45 mW |
| power at ff with the flow's default activity | 11.7 mW |
| run time on two cores of a loaded machine | 46 minutes, 35 of them in detailed routing |

The worst setup path at slow ends at the enable of the idle wake counter (`wake_blocks`). Before the repair
that follows the clock tree, the worst was the clock recovery's registered vote (`cdr.vote_up`), at −0.68 ns.

## Word interface

The even demultiplexer gives `data[3:0]` and the odd one `data[7:4]`, each with `q0` as its oldest bit.
Because the odd decisions are retimed on `ck_e`, the odd bit of each pair is the older one, so the time order
of one 200 MHz word is `data[4]`, `data[0]`, `data[5]`, `data[1]`, `data[6]`, `data[2]`, `data[7]`,
`data[3]`, oldest first. `err[7:0]` follows the same order. The bits change after the falling edge of `ck200`
and are captured on its rising edge, which is how the lane bench reads them.

## Channel and bench

The channel is the project's own model of a 1.72 m FR-4 stripline with two vias and 200 fF of pad and ESD at
each end, with skin and dielectric loss. It loses 14.0 dB at 800 MHz between 100 Ω ports, and its pulse gives
a main cursor of 0.43 of the DC level with cursors of 0.03 before and 0.18 after (`python -m model.channel
--cursors`, from the exact RLGC model). No compliance with a standard is claimed. The bench driver launches
800 mVppd PRBS7 into 100 Ω from a 100 Ω source with 60 ps edges, through 100 nF coupling capacitors, and
holds its mean level for the operating point and 2 ns. The 800 MHz clock comes from the same kind of source,
and its phase at each corner is set from a transistor pulse response through the channel, the CTLE, the summer
and the clock buffer, in a small deck that leaves out the divider and the demultiplexers. Each pad is 200 fF to
ground, at both ends of the channel.

![channel loss](doc/channel_loss.png)

## Bit-level model

`model/` is a bit-by-bit model of the lane that reads as its equations. The channel is the exact RLGC line
of the bench, loaded by the CTLE's simulated input impedance. The CTLE at each boost code is its simulated AC
response, the summer its simulated DC transfer (it limits near ±300 mV) followed by a one-pole fit, and the
tap and trim DACs their measured value at every code. Each slicer adds its offset, its trim curve and a
stated noise. The short's resistance and the far end's state (electrical idle, data, or a held bit decaying
through the short and the board capacitors) are inputs, and the CTLE's share of the offset scales with its DC
gain at each code. While `bias_en` is low, and for the bias wake time after it rises, the slicers see no
signal. A code change reaches the outputs after 3 word clocks.

In clock recovery mode the model samples at the two interpolators' codes. Each sampling clock's delay at
every code comes from a transistor run of `clkin`, `div2`, both `pi` and both `pibuf` at the fitted corner,
and each slicer adds its own sampling delay from a transistor deck. A code on the pins takes effect one word
later, and `edges` arrives in the lane's order and lag. The far end may be given a frequency offset, random
jitter and sinusoidal jitter, which move every far-end edge. The sampling clocks carry no jitter of their own.
The model runs at 100,000 to 200,000 bits per CPU second with a fixed phase and 40,000 to 70,000 in this
mode, the lower figures on a loaded machine.

`benches/modelbench.py` fits it at each corner from its ngspice decks (the front end in AC, DC and noise, the
DAC codes, a step of `bias.en` with every consumer attached, the clock path and the sampling delays), and the
`model` bench trains `rx_digital` on it in Icarus under cocotb, then idles it for 1 µs and counts the word
clocks to the first error-free word. The `lane` bench does the same and then runs the transistor lane with
exactly the codes found, replays its demultiplexer outputs through `rx_digital`, and fails if the checker and
its own compare disagree. The committed `model/params_tt.json` is the fit at tt that the logic bench uses.
It is the `params.json` that `signoff sim signoff/grorx.toml model --corner tt` writes.

### Clock recovery runs

After training, the `model` bench runs the loop closed around the model at that corner's fit. Two Icarus
simulators run side by side from the same seed and train alike, and the bench fails unless their codes, lock
code and k agree. The first locks the loop from each of eight starts, then checks 10⁶ bits at +300 ppm and
10⁶ at −300 ppm, then idles for 200 word clocks (1 µs) at +300 ppm and counts the word clocks to error-free
words. The second checks 10⁶ bits at each jitter point, each with +300 ppm. Every run settles for 2,048 word
clocks at its new far-end clock before its checker is restarted, and the errors are those of the logic's
PRBS7 checker.

A start loads the lock code plus 4, 8, 12 or 16 steps, either way, into `cdr_code`. Its lock time is the
number of word clocks to the first balanced verdict of the lock detector that comes with the code within
3 steps of the lock code, modulo 32, so it moves in the detector's steps of 16. At 16 steps the votes cancel,
and the lock point half a UI away is as valid. A start that never locks within 512 word clocks counts as 513. The lock code is the circular mean of the
code over the 1,024 word clocks that follow training.

Every run assumes the same impairments:

| impairment | value |
|---|---|
| random jitter of every far-end edge | 10 ps rms |
| noise at each data and error slicer | `noise_mv` of the fit, rms (0.98 mV at tt, 1.08 mV at ss, 0.91 mV at ff) |
| sinusoidal jitter | 1.5 UIpp at 100 kHz, 0.15 UIpp at 1 MHz, 0.15 UIpp at 20 MHz |
| frequency offset | +300 ppm with the jitter and the wake, ±300 ppm alone |

The error rates are estimates from the model with these impairments. The figures below come from the model
fitted at each corner and the logic in Icarus (`signoff sim signoff/grorx.toml model --corner C -j 1`).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| `cdr_lock_word_clocks`, worst of the eight starts | at most 256 | 228 | 132 | 148 |
| `cdr_ppm_errors` in `cdr_ppm_bits` | 0 | 0 in 2,001,220 | 0 in 2,001,220 | 0 in 2,001,220 |
| `jtol_errors` in `jtol_bits` | 0 | 0 in 3,001,820 | 0 in 3,001,820 | 0 in 3,001,820 |
| `wake_ppm_word_clocks` | at most 64 | 28 | 32 | 26 |
| `wake_word_clocks`, no offset | at most 64 | 28 | 32 | 26 |
| lock code and k | | 57.2 and −2 | 16.4 and −2 | 1.7 and −2 |
| CPU of the fit and of the recovery runs | | 335 s and 294 s | 198 s and 336 s | 926 s and 507 s |
| wall time of the bench | | 8.6 minutes | 6.9 minutes | 22.0 minutes, machine loaded |

### Pull-in on the transistor lane

The lane through `clkin`, `div2`, both interpolators and the edge path, with `rx_digital` running inside
ngspice through `d_cosim` and the loop closed, is not the committed lane yet (`edge_path` on the pending
list). Its `cdr` bench loads the model's lock code 8 steps off into the loop and counts the word clocks until
the code stays within ±2 steps of the mean of the run's last 16 word clocks. It was run outside CI on the
branch that holds that lane, merged with the present logic and interpolators, on the extracted `slice`.

| corner | start | lock code, final mean | lock | errors in bits | CPU of the lane |
|---|---|---|---|---|---|
| ss | 8 steps late (24) | 16, 17.1 | 18 word clocks | 0 in 320 | 2,311 s (4.5 s a bit) |
| ff | 8 steps early (58) | 2, 2.6 | 33 word clocks | 0 in 208 | 4,928 s (9.6 s a bit) |

Each step of 1/32 UI takes the loop 3 to 4 word clocks from a far start, as the proportional step of 1/4
gives, and the transistor lane pulls in a little faster than the model from the same start. The records
are `tests/cases/cdr_lock_ss_lane.csv` and `tests/cases/cdr_lock_ff_lane.csv`, and the model's traces at
ss are `tests/cases/cdr_lock_model.csv` (`make longrun`).

![pull-in at ss](doc/cdr_lock.png)

### Jitter tolerance

`make longrun` also scans the jitter tolerance on the model. For each frequency one Icarus simulator trains
`rx_digital` around the model and then searches the largest sinusoidal jitter with no error in 10⁶ bits at
+300 ppm, by bisection on amplitudes a quarter octave apart from 1/16 to 16 UIpp. Each point settles for
2,048 word clocks at the offset and 2,048 more with its jitter before the checker restarts, and assumes the
impairments of the clock recovery runs above. The specification gives no mask. Every corner tolerates at
least 0.42 UIpp from 1 to 50 MHz, where the `jtol` rows ask for 0.15 UIpp, and 8 UIpp at 100 kHz, where they
ask for 1.5. The next point, 9.5 UIpp at 100 kHz with the offset, would need more frequency range than the
register's ±2,045 ppm.
The record is `tests/cases/jtol.csv` (tt from the committed typical parameters, ss and ff from fresh model
bench fits, 12,500 CPU seconds in all).

| UIpp with 0 errors | 100 kHz | 200 kHz | 500 kHz | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 2.83 | 1.19 | 0.71 | 0.59 | 0.50 | 0.59 | 0.59 | 0.59 |
| ss | 8 | 2.83 | 1.19 | 0.71 | 0.50 | 0.42 | 0.59 | 0.59 | 0.50 |
| ff | 8 | 2.83 | 1.19 | 0.71 | 0.59 | 0.50 | 0.59 | 0.59 | 0.59 |

![jitter tolerance](doc/jtol.png)

## Drawn cell

`slice` (the even summer, its tap-1 DAC, the data slicer and its trim DAC) is the lane's one drawn cell, and
both halves of the lane simulate its extracted netlist. It is drawn in Magic by `layout/slice.tcl`, which
sources one script for each block (`summer.tcl`, `tap_dac.tcl`, `slicer.tcl`, `trim_dac.tcl`), places
them and wires them. Every device comes from Magic's sky130 generators, resistors and MIM capacitors
included. `make layout` writes `build/layout/slice.gds`, and `signoff/slice.toml` holds it to zero DRC
errors in Magic's full rules and the kit's KLayout deck, to an LVS match against `circuits/slice.spice`, and
runs the `offset` bench on the extraction with the locked mismatch samples.

| block | size (µm) | placement |
|---|---|---|
| `summer` | 20.5 × 26.8 | input pair ABBA (xm1 xm2 xm2 xm1, two 5 µm fingers a unit) with a tied dummy at each end, tails in a cross-quad, loads mirrored about the pair's axis |
| `tap_dac` | 71.3 × 13.5 | 100 unit tails interleaved in four rows with dummies at the row ends, steering pairs under the output pins |
| `slicer` | 8.5 × 18.5 | input and trim pairs in one diffusion, inp trp inn trn trn inn trp inp, with a dummy at each end, latch mirrored about the axis |
| `trim_dac` | 107.6 × 40.8 | 147 units of 0.5/4 µm in an 11 × 7 array of two-finger slots, each bit's slots mirrored through the array centre, dummies at the corners and row ends, dump pair ABBA under the two MIM capacitors |

The cell is 11,010 µm² with 1,124 fF of extracted wiring capacitance (`signoff run signoff/slice.toml`, pex).
The summer outputs carry about 19 fF each, against the 9 fF that the schematic's wire estimates gave, which
takes the tap-1 loop at ss from about 410 ps on the schematic to about 510 ps on the extraction. Wire loads of
the nets that leave the cell, and of the error slicers, are capacitors in `circuits/lane.spice` and in the
benches that build the same nets. A planted layout slip (`tests/faults/slice_lvs.patch`, one lane name wrong
in the summer script) must fail the cell's LVS.

![slice layout](doc/slice_layout.png)

## Running it

Two commands do all the set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment and the channel, then trains the logic on the model and runs the transistor lane at the typical corner, printing its errors, bits checked, eye, energy, model agreement and CPU time |
| `make check` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs the system packages and calls `make check`. Other targets are `make idle` (the transistor idle run, recorded in `tests/cases/idle_tt.json`), `make longrun` (the long runs, the jitter tolerance scan and the lock traces on the model, recorded in `tests/cases/longrun.csv`, `tests/cases/jtol.csv` and `tests/cases/cdr_lock_model.csv` with `doc/bathtub.png`, `doc/jtol.png` and `doc/cdr_lock.png`, about 70 minutes on three cores for the scan), `make flow` (the stock OpenROAD flow of `rx_digital`), `make crossed` (the crossed
corners), `make sweep` (the boost and tap sweep of the first lane, kept as a recorded design run in
`tests/cases/code_sweep.csv`), `make channel` (regenerates the channel netlist) and `make plots`.

The project needs `signoff`, its sign-off tool, on the path. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands on the pending list, `signoff/pending`. It also
needs ngspice, Icarus Verilog 13, Magic, KLayout, the OpenROAD flow scripts under `$FLOW_HOME` (with their Yosys and OpenROAD), the SKY130 kit under `$PDK_ROOT` (sky130A) and Python 3 with `venv`. The
Python packages, cocotb among them, come from `requirements.txt`.

## Repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: leaves `bias`, `ctle`, `summer`, `tap_dac`, `slicer`, `trim_dac`, `sr_latch`, `clkbuf`, `dff`, `clkin`, `div2`, `pi`, `pibuf`, and parents `slice`, `divider`, `demux4`, `lane` |
| `layout/` | the Magic scripts of the drawn `slice` and the script that draws its picture |
| `rtl/` | `rx_digital` in SystemVerilog, one module a file |
| `flow/` | the stock OpenROAD flow's configuration, constraints and run script for `rx_digital` |
| `model/` | the channel model and its ladder generator, the bit-level model and its parameters, the bench sources and the lane's measurements |
| `benches/` | ngspice decks, the command benches (`lane`, `dfe`, `model`, `logic`, `flow`), the idle run, the long runs and the jitter tolerance scan, the model fit, training and replay, the `pi` deck's post, the crossed-corner run, the code sweep and the generated channel netlist |
| `signoff/` | the configurations of the lane and of the drawn cell, the locked limits and the pending list |
| `tests/` | unit tests, the logic bench's cases (`tests/logic/`), cases written here (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review, design failures and plots |
