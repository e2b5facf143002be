# ishlock

ishlock is a 4 GHz eight-phase receive clock for a four-lane serial macro on the ASAP7 kit
(0.7 V ±5 %, -20 to 105 °C). It is an integer-N digitally compensated PLL. A gated ring-oscillator
TDC compares the 250 MHz reference with the divided clock, a proportional-integral filter in
SystemVerilog drives a current-steering DAC, and the DAC starves a four-stage differential ring with
capacitor bands. A TSPC prescaler and a static counter divide by 14 to 17, replica bias sets the
ring's current, and eight CML-to-CMOS buffers with a resistive averaging network deliver the phases.

```
 REF ─► ref buffer ─┬────────────► PFD window ─► gated ring ─► cycle counters
                    │                ▲ DIV          │ state        │ ca, cb
                    ▼                │              ▼              ▼
               logic (REF rate) ◄────┼───── TDC outputs (state, counts, sign, busy)
          decode, PI filter, codes   │
             │ BAND[4:0]  │ FINE[8:0]│
             ▼            ▼          │
        band caps ◄── ring DCO ◄── DAC ◄── replica bias
                          │ 4 differential outputs
            ┌─────────────┼─────────────────────┐
            ▼             ▼                     ▼
    8 phase buffers   divider clock buffer   3 dummy loads
    and averaging         │
    PH[7:0], 4 lanes each ▼
                 TSPC ÷2/3 ─► static counter ─► retiming flop ─► DIV
```

## Results

Figures at the typical corner (tt, 0.7 V, 25 °C) of this revision, each from schematic transistors
or from the model fitted to them, with the run that made it. The blocks and TDC figures come from
a sign-off run in a fresh clone, and the loop and mismatch figures from `make loop` and
`make mismatch` on the final netlists. `signoff/pending` lists every row that is not met, with its
figure at the corner that misses.

| Figure | Value at tt | Specification | Source and run |
|---|---|---|---|
| DCO range over 32 bands and FINE | 2.29 to 6.15 GHz | 3.5 to 4.25 GHz covered at every corner | transistors, blocks bench (both ends of every band) |
| Least overlap of adjacent bands | 12.4 % | at least 2 % | transistors, same runs |
| FINE range left after the nearest band | 7.3 % | | transistors, same runs |
| TDC LSB, N_ref | 10.1 ps, 397 | | transistors, TDC trim run |
| TDC sweep across both edges of the counted tap | 1 LSB from a unit step | at most 1 (own row) | transistors, TDC bench |
| TDC shaping, 33 dithered windows | 0.86 stages | at most 1 (own row) | transistors, TDC bench |
| TDC window after a parked node | 1.42 LSB off | at most 1 (own row) | transistors, TDC bench |
| Phase margin, least over every N and ±25 % loop gain | 55.3° | at least 50° | model fitted to the blocks bench's runs |
| Bandwidth over every N and ±25 % loop gain | 11.8 to 25.9 MHz | 10 to 25 MHz | model, same fit |
| Cold lock, worst of 8 seeds | 0.52 µs | at most 3 µs | model, same fit |
| Relock after a 1 % drift, worst of 200 trials | 172 ns | at most 250 ns | model, same fit |
| Lock error, last 16 of 44 cycles | 7.4 ps | at most 20 ps | settling run: transistor TDC, co-simulated logic, behavioural DCO and divider |
| Model against the settling run, 40 cycles | 35.8 % | at most 20 % | model and settling run from the first reading the logic acts on |
| DCO cycles per reference period, 10 cycles | 0 off N | 0 | whole IP on transistors, started in lock |
| Corrections of the wrong sign after a 60 ps step | 0 | 0 | same run |
| Reference spur | -53.3 dBc | at most -35 dBc | same run, PH0 over the locked cycles |
| Analog power in lock | 2.22 mW | 30 mW with the logic | same run (the logic's power is not counted yet) |
| Spacing error of the eight phases, 40 seeds | 9.68 ps | at most 2.5 ps | transistors, mismatch bench (40 seeds, each tuned to 3.5 GHz) |
| Integrated jitter | not estimated | at most 5 ps | no noise benches yet |
| Standby power | not measured | at most 0.3 mW | no standby bench yet |

## Running it

Before the commands below, the machine needs GNU make, Python 3.11, ngspice 45 with OSDI and the
XSPICE code models (d_cosim), xschem, Icarus Verilog 13, the ASAP7 kit under `$PDK_ROOT` and
`signoff`, the sign-off command. Two commands install the Python packages and run the main job,
the closed loop at the typical corner: a probe of a few DCO bands, the TDC's trim, then the settling
run and the transistor cycles side by side. It prints a line as each simulation starts and ends,
writes its runs under `build/runs/loop-tt/`, and takes about 30 minutes of wall time on an idle
machine with `ISHLOCK_WORKERS=2` (the default). `CORNER=ss_hot` or `CORNER=ff_cold` runs it at
another corner.

```
python3 -m pip install -r requirements.txt
make loop
```

The tests (pytest on the measurements, the model and the co-simulation glue, under a minute) run
with `make test`. `make help` lists the other benches with their cost, and `make plots` writes the
tuning curves and the lock transient into `doc/` from the runs of `make blocks` and `make loop`.

`signoff run signoff/ishlock.toml` runs every bench at every corner and holds each figure to the
specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While
rows are still open the verdict is `SIGNOFF OPEN`, and `signoff/pending` lists every figure not yet
met and every part not yet built, each with its reason. `.ci/run` builds everything from source,
runs the tests and the sign-off, and prints that list.

## Layout

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells, the device symbols, xschemrc |
| spice/ | dco.sp, phases.sp, divider.sp, tdc.sp and ishlock.sp |
| rtl/, tb/ | SystemVerilog logic, its co-simulation wrapper and bench |
| benches/ | The bench decks, the bench scripts and their measurements |
| model/ | The phase-domain model |
| signoff/ | ishlock.toml, the locked limits, pending |
| tests/ | pytest tests, cases/ and faults/ |
| doc/ | datasheet.rst, design_review.rst, design notes and plots |
