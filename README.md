# ishlock

ishlock is a 4 GHz eight-phase receive clock for a four-lane serial macro on the ASAP7 kit
(0.7 V ±5 %, -20 to 105 °C). It is an integer-N digitally compensated PLL. A gated ring-oscillator
TDC compares the 250 MHz reference with the divided clock, a proportional-integral filter in
SystemVerilog drives a current-steering DAC, and the DAC starves a four-stage differential ring with
capacitor bands. A TSPC prescaler and a static counter divide by 14 to 17, replica bias sets the
ring's current, and eight CML-to-CMOS buffers with a resistive averaging network deliver the phases.

```
 REF ─► ref buffer ─┬────────────► PFD window ─► gated ring ─► cycle counter
                    │                ▲ DIV          │ state        │ count
                    ▼                │              ▼              ▼
               logic (REF rate) ◄────┼───── TDC outputs (state, count, sign, busy)
     trim, band search, gain scaling,│
     PI filter, lock detect, standby,│
     registers                       │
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

After reset the logic trims the TDC's gain over eight reference periods, finds the coarse band by a
binary search, measures the DCO's gain in that band and scales the loop's gains by it, then
acquires and locks. In standby it holds its codes and relocks from them. The registers and
sequences are in `doc/registers.rst`, and the blocks, figures and costs in `doc/datasheet.rst`.

## Results

Every row of the specification and of the project's own configuration, from the last sign-off run
of this revision in a fresh clone. The model's rows are estimates from the model fitted to the
block benches at each corner, and the others come from schematic transistors. `signoff/pending`
lists every row that is not met, with its figure and reason.

<!-- results: written by doc/results.py -->
<!-- end of results -->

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

The tests (the Icarus bench of the logic's preset path, and pytest on the measurements, the model
and the co-simulation glue, under a minute) run with `make test`. `make help` lists the other
benches with their cost: `make logic-bench` runs the logic's self-checking bench around a plant
with the model's parameters, and `make plots` writes the tuning curves and the lock transient into
`doc/` from the runs of `make blocks` and `make loop`. After a sign-off run, `python3 doc/results.py`
writes `doc/results.rst` and the table of results above from its report.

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
| doc/ | datasheet.rst, registers.rst, results.rst and its generator, design_review.rst, design notes and plots |
