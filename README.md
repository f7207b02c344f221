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

RESULTS_TABLE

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
