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

Every figure below comes from the schematic, because no block is drawn yet, and from one run: `signoff run
signoff/grorx.toml` as `.ci/run` calls it in a clean clone (`build/signoff/grorx/spec/table.md` holds the
whole table). The lane's codes come from `make sweep` at tt (`tests/cases/code_sweep.csv`): boost code 3 and
tap code 0 gave the largest eye of sixteen error-free points, with every trim and threshold at code 0. They
are not yet found by the logic, which is not built.

| row | limit | figure | source |
|---|---|---|---|
| `prbs_tt`, PRBS7 errors at tt | 0 | 0 errors in 304 bits compared | schematic |
| `prbs_bits_tt` | ≥ 254 bits | 304 | schematic |
| `prbs_corners`, PRBS7 errors at every corner | 0, extracted | 0 errors in 304 bits at each of tt, ss and ff | schematic only, extraction pending (`slice_layout`) |
| `eye_height_ss`, inner eye at the even summer output | ≥ 60 mV at ss, extracted | 493 mV | schematic only, extraction pending |
| `eye_width_ss` | ≥ 0.4 UI at ss, extracted | 0.88 UI | schematic only, extraction pending |
| `energy_tt` (stretch ≤ 18) | ≤ 26 pJ/bit | 8.41 pJ/bit | schematic |
| `ctle_boost_ss` | ≥ 7 dB | 10.28 dB (codes 0 to 3: 3.10, 5.41, 8.22, 10.28 dB) | schematic |
| `return_loss` | ≥ 12 dB | 19.9 dB, least of 25.8, 19.9 and 20.8 dB at tt, ss and ff | schematic |
| `offset_trimmed`, `model_agreement`, `wake`, logic and flow rows | | not measured | pending: offset bench, model, logic and flow not built |

At tt, ss and ff the eye measures 417, 493 and 383 mV and 0.92, 0.88 and 0.92 UI, and the energy 8.41, 7.74
and 9.01 pJ/bit. The lane's benchmark, the ngspice CPU time a simulated bit, was 2.32, 1.97 and 2.65 s at
tt, ss and ff with the three corners running side by side. A 304-bit run proves no low error rate, and
ngspice's devices make no noise in a transient.

![eye at tt](doc/eye_tt.png)

The plan's own budgets are rows of `signoff/grorx.toml` beside the specification's, from the same run:

| row | limit | figure | source |
|---|---|---|---|
| `tap_loop_ss`, tap-1 loop at ss | ≤ 560 ps | 392 ps | schematic |
| `trim_step`, trim step at the summer input | 2 to 4 mV | 2.20 to 3.35 mV over the corners | schematic |
| `trim_range`, trim range each way at the summer input | ≥ 300 mV | 316 mV at ff, 475 mV at ss | schematic |
| `demux_margin`, demultiplexer sampling margin | ≥ 100 ps | 435 ps at ss, 515 ps at ff | schematic |
| `demux_order`, words out of order | 0 | 0 at ss and ff | schematic |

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
holds its mean level for the operating point and 10 ns. The 800 MHz clock comes from the same kind of source,
and its phase at each corner is set from a transistor pulse response through the channel, the CTLE and the
summer.

![channel loss](doc/channel_loss.png)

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
