# grorx

grorx is one receiver lane for the line-side ports of a small switch or retimer chip in SKY130. It takes a
lossy board channel from the pad to a 16-bit word at 1.6 Gb/s NRZ, on the kit's 1.8 V devices at 1.8 V ±5 %
from −40 to 105 °C. The front end is a CML input buffer merged with the CTLE: one stage gives the 100 Ω
differential termination and the equalisation, with its degeneration resistor and capacitor switched in four
boost codes. Behind it sits a half-rate one-tap DFE with even and odd CML summers, four StrongARM slicers with
trim DACs and SR latches, and transistor 1:4 demultiplexers clocked from an 800 MHz bench clock.

```
 rxp/rxn ─► ctle ──┬─► summer e (+tap_dac ◄ d odd) ──┬─► slicer de (+trim_dac) ─► sr_latch ─────────► demux4 ─► data[3:0]
 (pad,ESD)  term,  │                                 └─► slicer ee (+trim_dac) ─► sr_latch ─────────► demux4 ─► err[3:0]
            boost  └─► summer o (+tap_dac ◄ d even) ──┬─► slicer do (+trim_dac) ─► sr_latch ─► dff ─► demux4 ─► data[7:4]
                                                      └─► slicer eo (+trim_dac) ─► sr_latch ─► dff ─► demux4 ─► err[7:4]
 ckp/ckn 800 MHz ─► clkbuf ─► ck_e, ck_o ─► slicers; ck_e ─► odd retiming dff; ck_o ─► divider ─► 400, 200 MHz ─► demux4
 bias (en) ─► every tail current of the data path
```

## Results

Every figure below comes from the schematic (no block is drawn yet) and from the run named beside it. The
lane's codes come from `make sweep` at tt (`tests/cases/code_sweep.csv`): boost code 3 and tap code 0 gave the
largest eye of sixteen error-free points, with every trim and threshold at code 0. They are not yet found by
the logic, which is not built.

| row | limit | figure | source and run |
|---|---|---|---|
| `prbs_tt`, PRBS7 errors at tt | 0 | 0 errors in 304 bits compared | schematic, `signoff sim signoff/grorx.toml lane --corner tt` |
| `prbs_bits_tt` | ≥ 254 bits | 304 | same run |
| `energy_tt` (stretch ≤ 18) | ≤ 26 pJ/bit | 8.41 pJ/bit | same run |
| `ctle_boost_ss` | ≥ 7 dB | 10.28 dB (codes 0 to 3: 3.10, 5.41, 8.22, 10.28 dB) | schematic, `signoff sim ... ctle --corner ss` |
| `return_loss` | ≥ 12 dB | 25.8, 19.9, 20.8 dB at tt, ss, ff | schematic, `signoff sim ... input` at each corner |
| `prbs_corners`, PRBS7 errors at every corner | 0, extracted | 0 errors in 304 bits at tt, ss and ff, schematic only | schematic, `signoff sim ... lane` at each corner; the extracted cell is pending (`slice_layout`) |
| `eye_height_ss`, inner eye at ss | ≥ 60 mV, extracted | 493 mV, schematic only | schematic, `signoff sim ... lane --corner ss`; extraction pending |
| `eye_width_ss` | ≥ 0.4 UI, extracted | 0.88 UI, schematic only | same run |
| `offset_trimmed`, `model_agreement`, `wake`, logic and flow rows | | not measured | pending: offset bench, model, logic and flow not built |

The eye at the even summer output measures 417 mV and 0.92 UI at tt and 383 mV and 0.92 UI at ff, and
ngspice took 2.36, 1.97 and 2.83 CPU s a simulated bit at tt, ss and ff (the `lane` runs above). Energy is
7.74 and 9.01 pJ/bit at ss and ff. A 304-bit run proves no low error rate, and ngspice's devices make no noise in a
transient.

The plan's own budgets are rows of `signoff/grorx.toml` beside the specification's:

| row | limit | figure | source and run |
|---|---|---|---|
| `tap_loop_ss`, tap-1 loop at ss | ≤ 560 ps | 392 ps | schematic, `signoff sim ... tap_loop --corner ss` |
| `trim_step`, trim step at the summer input | 2 to 4 mV | 2.86 mV at tt | schematic, `signoff sim ... trim --corner tt` |
| `trim_range`, trim range at the summer input | ≥ 300 mV | 413 mV at tt | same run |
| `demux_margin`, demultiplexer sampling margin | ≥ 100 ps | 435 ps at ss | schematic, `signoff sim ... demux --corner ss` |
| `demux_order`, words out of order | 0 | 0 at ss | same run |

## Running it

Two commands do all the set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment and the channel, then runs the transistor lane at the typical corner and prints its errors, bits compared, eye, energy and CPU time per bit |
| `make check` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs the system packages and calls `make check`. Other targets are `make sweep` (the boost and
tap sweep that picks the lane's codes), `make channel` (regenerates the channel netlist) and `make plots`.

The project needs `signoff`, its sign-off tool, on the path. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands on the pending list, `signoff/pending`. It also
needs ngspice, the SKY130 kit under `$PDK_ROOT` (sky130A) and Python 3 with `venv`. The Python packages come
from `requirements.txt`.

## Layout

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: leaves `bias`, `ctle`, `summer`, `tap_dac`, `slicer`, `trim_dac`, `sr_latch`, `clkbuf`, `dff`, and parents `slice`, `divider`, `demux4`, `lane` |
| `benches/` | ngspice decks, the lane command bench, the code sweep, and the generated channel netlist |
| `model/` | the channel model and its ladder generator, the bench sources and the lane's measurements |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, cases written here (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review, design failures and plots |
