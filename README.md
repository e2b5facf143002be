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

Figures at the typical corner (tt, 0.7 V, 25 °C). Each comes from schematic transistors or from
the model fitted to them, and names its run. The closed loop has not yet reached lock in
simulation, so the loop's rows are open and listed in `signoff/pending` with the reason.

| Figure | Value | Specification | Source and run |
|---|---|---|---|
| DCO range over 32 bands and FINE | 2.19 to 5.87 GHz | 3.5 to 4.25 GHz covered at every corner | transistors, DCO tuning runs at tt (3.5 ns each at a 1 ps step) |
| Least overlap of adjacent bands | 12.4 % | at least 2 % | transistors, same runs |
| Largest band step | 4.0 % | | transistors, same runs |
| FINE range left after the nearest band | 8.4 % | | transistors, same runs |
| K_DCO in band 9 at mid-scale | 1.39 MHz per LSB | | transistors, same runs |
| TDC LSB, N_ref | 11.3 ps, 354 | | transistors, TDC trim run at tt (two windows) |
| TDC window swept across the counted edge | monotonic within 1 LSB | | transistors, TDC sweep at tt (six 1 ps steps) |
| Divider counts, N = 14 to 17 at 3, 4.25 and 6.5 GHz | 12 of 12 exact, top above 12.6 GHz | must reach the DCO's top | transistors, divider bench at tt (`make divider`) |
| Divider power at 4 GHz, N = 16; release latency | 14.8 µW; 2 cycles, 485 ps | | transistors, divider bench at tt |
| Spacing error of the eight phases, 40 seeds | 7.25 ps | at most 2.5 ps | transistors, mismatch bench at tt |
| Phase path power at 4 GHz with 32 lane inputs | 0.79 mW | | transistors, phase-path run at tt |
| Phase margin, least over ±25 % loop gain | 58.8° | at least 50° | model fitted to the tt DCO and TDC runs |
| Bandwidth (±25 % loop gain) | 14.8 MHz (10.2 to 20.8) | 10 to 25 MHz | model, same fit |
| Cold lock, worst of 8 seeds | 0.50 µs | at most 3 µs | model, same fit |
| Relock after a 1 % drift, worst of 200 trials | 196 ns | at most 250 ns | model, same fit |
| Settling run from 162 ps of phase error | within 12 ps after 10 cycles, FINE 256 to 257 | | transistor TDC, co-simulated logic, behavioural DCO and divider, one run at tt outside CI (`doc/lock_transient.png`) |
| Lock error, lock count and sign, spur, model agreement | not reached in CI | see `signoff/pending` | loop bench |
| Integrated jitter | not estimated | at most 5 ps | no noise benches yet |
| Active and standby power | not measured | 30 mW, 0.3 mW | loop and standby benches |

## Running it

Before the commands below, the machine needs GNU make, Python 3.11, ngspice 45 with OSDI and the
XSPICE code models (d_cosim), xschem, Icarus Verilog 13, the ASAP7 kit under `$PDK_ROOT` and
`signoff`, the sign-off command. Two commands install the Python packages and run the main job,
the closed loop at the typical corner: a probe of a few DCO bands, the TDC's trim, then the settling
run and the transistor cycles side by side. It prints a line as each simulation starts and ends,
writes its runs under `build/runs/loop-tt/`, and takes about 40 minutes of wall time on an idle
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
