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

Every row of the specification and of the project's own configuration, from `.ci/run` of commit
a10d5c9 in a fresh clone with an empty HOME (33 minutes, SIGNOFF OPEN: every row that is not met
stands in `signoff/pending`, and the four planted faults were caught). The model's rows are
estimates from the model fitted to the block benches at each corner. The lock error and the model's
agreement come from the settling run, whose DCO and divider are behavioural, and the others come
from schematic transistors with junction areas on every device.

<!-- results: written by doc/results.py -->
Written by `doc/results.py` from one sign-off run (verdict OPEN); each row says which bench made
its figure and whether it is the model or schematic transistors.

| Row | What and where from | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| range_low | Lowest DCO frequency over all bands and codes (schematic transistors) | at most 3.5 GHz | 2.272 | 1.746 | 2.987 | pass |
| range_high | Highest DCO frequency over all bands and codes (schematic transistors) | at least 4.25 GHz | 5.838 | 4.842 | 6.875 | pass |
| band_overlap | Least overlap of adjacent coarse bands (schematic transistors) | at least 2 % | 13.76 | 10.96 | 15.33 | pass |
| phase_margin | Phase margin (model from block benches) | at least 50 deg | 55.9 to 59.42 | 56.25 to 59.42 | 56.52 to 59.4 | pass |
| bandwidth | Closed-loop bandwidth (model from block benches) | at least 10 and at most 25 MHz | 10.52 to 24.22 | 10.04 to 23.28 | 10.86 to 22.54 | pass |
| jitter | Integrated jitter 10 kHz to 100 MHz, rms (model estimate from simulated sensitivities and device noise) | at most 5 ps | 3.29 to 3.862 | 4.055 to 4.755 | 2.994 to 3.504 | pass |
| jitter_stretch | Integrated jitter, stretch target (model estimate) | at most 4 ps (stretch) | 3.29 to 3.862 | 4.055 to 4.755 | 2.994 to 3.504 | stretch, gates nothing |
| cold_lock | Cold lock with band search and TDC gain trim (model) | at most 3 us | 0.996 | 0.964 | 0.924 | pass |
| relock | Relock from standby to a mean phase error of 20 ps after a 1% frequency drift (model) | at most 250 ns | 172 to 204 | 168 to 196 | 172 to 200 | pass |
| ref_spur | Reference spur in lock (transistor closed loop). The figure is the sideband at F_REF alone, and the harmonics of F_REF are not measured. A figure under the spectrum's resolution is given as below that resolution. | at most -35 dBc | below -57.11 | below -51.72 | below -53.5 | pass |
| phase_spacing | Spacing error of the eight phases at 3 sigma, untrimmed (mismatch bench, schematic transistors) | at most 2.5 ps | 11.91 | not held | not held | fail |
| active_power | Active power in lock (transistors) | at most 30 mW | no value | not held | not held | fail |
| standby_power | Standby power with codes held (transistors) | at most 0.3 mW | no value | not held | not held | fail |
| lock_typical | Mean phase error at the end of the settling run at the typical corner (closed loop on transistors, or, where that takes over 30 minutes, with a behavioural oscillator and divider fitted at the corner; the bench prints which) | at most 20 ps | 10.55 | not held | not held | pass |
| lock_corners | Mean phase error at the end of the settling run (closed loop on transistors, or, where that takes over 30 minutes, with a behavioural oscillator and divider fitted at the corner; the bench prints which) | at most 20 ps | 10.55 | 10 | 6.474 | pass |
| lock_count | Largest difference between DCO cycles per reference period and N over ten reference cycles on transistors alone, started in lock | at most 0 | 0 | 0 | 0 | pass |
| lock_sign | Reference cycles, of those ten on transistors alone, in which the correction after a phase step has the wrong sign | at most 0 | 0 | 0 | 0 | pass |
| model_agreement | Difference between the model's and the transistors' response to a phase step. The figure compares the model with the settling run, whose DCO and divider are behavioural. | at most 20 % | 5.078 | 14.23 | 4.451 | pass |
| logic_bench | Failed checks of the self-checking logic bench, calibration failure case included | at most 0 | 0 | not held | not held | pass |
| logic_reset | Outputs unknown after reset (Icarus) | at most 0 | 0 | not held | not held | pass |
| route_violations | Router violations of the logic's layout | at most 0 | no value | not held | not held | fail |
| setup_slack_slow | Setup slack at the slow corner with a 5% derate | at least 0 ns | no value | not held | not held | fail |
| hold_slack_slow | Hold slack at the slow corner with a 5% derate | at least 0 ns | no value | not held | not held | fail |
| setup_slack_fast | Setup slack at the fast corner with a 5% derate | at least 0 ns | no value | not held | not held | fail |
| hold_slack_fast | Hold slack at the fast corner with a 5% derate | at least 0 ns | no value | not held | not held | fail |
| tdc_sweep | Largest departure from a unit step of the decoded count, window end swept in 1 ps steps across both edges of the counted tap (schematic transistors) | at most 1 LSB | 0 | 0 | 1 | pass |
| tdc_parked | Error of a known window read after the counted node was parked at levels 5 mV apart across the tap's threshold (schematic transistors) | at most 1 LSB | 1.118 | 0.7367 | 27.38 | fail |
| tdc_shaping | Summed count against summed gate time over 32 or more dithered windows, constant offset removed (schematic transistors) | at most 1 stages | 0.6442 | 0.543 | 0.5805 | pass |
| tdc_tap_margin | Hysteresis of the counted tap less the largest gating kick on a parked node (schematic transistors) | at least 0 mV | 214.2 | 201.7 | 233.7 | pass |
| divider_count | DIV periods whose DCO-cycle count differs from 14 + RATIO, RATIO stepped 14 to 17 in one transient at the DCO's lowest and highest measured frequency, driven through the divider clock buffer (schematic transistors) | at most 0 periods | 0 | 0 | 0 | pass |
| ph_gate_shift | DCO frequency with PH_EN low against PH_EN high at the same codes, DCO with its phase path and lanes (schematic transistors) | at least -0.2 and at most 0.2 % | 0 | -0 | 0.0001 | pass |
| ip_gate_shift | Whole IP's DCO frequency with PH gated against PH running at the same codes, from the loop bench's held run, which is its alignment run where the recorded start placed it (schematic transistors) | at least -0.2 and at most 0.2 % | 0.09609 | -0.01156 | -0.04865 | pass |
| ph_release_pulse | Narrowest first pulse of the eight phases after PH_EN rises (schematic transistors) | at least 0.9 of a steady pulse | 0.9998 | 0.999 | 0.9913 | pass |
| ph_hold_pulse | Narrowest last pulse of the eight phases after PH_EN falls with the ring running (schematic transistors) | at least 0.9 of a steady pulse | 1 | 1.001 | 1 | pass |
| ph_held_level | Highest level of a phase once held, ring running (schematic transistors) | at most 0.1 V | 0.0172 | 0.037 | 0.0212 | pass |
| ph_standby_level | Highest level of a phase once the ring has stopped (schematic transistors) | at most 0.1 V | 0.0001 | 0.0003 | 0.0001 | pass |
| noise_jitter | Model jitter, 10 kHz to 100 MHz, from this commit's noise runs at the lock codes, tuning table, TDC LSB and loop gains of the recorded blocks run in tests/cases/model_params_CORNER.json, every N and loop gain case (schematic transistors for the noise, model for the loop) | at most 5 ps | 3.327 to 3.911 | 4.055 to 4.757 | 2.996 to 3.506 | pass |

A value marked (bench log) was printed by its bench at that corner, but the sign-off records the
row at no corner because another corner gave no value.
<!-- end of results -->

## Running it

Before the commands below, the machine needs GNU make, Python 3.11, ngspice 45 with OSDI and the
XSPICE code models (d_cosim) and its shared library `libngspice.so` (the TDC bench runs through it), xschem, Icarus Verilog 13, the ASAP7 kit under `$PDK_ROOT` and
`signoff`, the sign-off command. Two commands install the Python packages and run the main job,
the closed loop at the typical corner: the DCO band of the recorded start (`tests/cases/loop_start_tt.json`,
from an earlier loop run) measured again and the TDC's trim, then the settling run beside the
transistor cycles (a held run and a DIV-late and a DIV-early step side by side, started from the
recorded start; the held run also reads the TDC's offset and the ring, and where a run starts more
than 5 ps from the skew the logic holds, alignment runs place REF and the three runs start again). It
prints a line as each simulation starts and ends and writes its runs under `build/runs/loop-tt/`. In
the sign-off run of commit a10d5c9 the bench took 13 minutes of wall time and 30 CPU-minutes at tt,
beside every other bench of the sign-off, under the 20 minutes that a main job should take.
`CORNER=ss_hot` or `CORNER=ff_cold` runs it at another corner, and ff_cold takes about a fifth
longer.

```
python3 -m pip install -r requirements.txt
make loop
```

The tests (the Icarus bench of the logic's preset path, and pytest on the measurements, the model
and the co-simulation glue, under a minute) run with `make test`. `make help` lists the other
benches with their cost: `make logic-bench` runs the logic's self-checking bench around a plant
with the model's parameters, `make noise` reruns the noise runs and the model's jitter at a
recorded blocks run's loop figures in about two CPU-minutes, and `make plots` writes the tuning curves and the lock transient into
`build/plots/` from the runs of `make blocks` and `make loop`, each titled with the run and commit
that made it; `make doc-plots` also copies them into `doc/`. After a sign-off run, `python3 doc/results.py RUN --commit COMMIT`
writes `doc/results.rst` and the table of results above from its report, and the tables of figures
in `doc/datasheet.rst` from its benches' logs; COMMIT is the commit that the run was made from.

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
