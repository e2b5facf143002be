Design review
=============

The plan was read by reviewers who had no part in it and were given only the requirements and the
plan. Each finding below has a failing case worked by hand or with a small discrete model, its
severity, the fix taken into the plan, and the run or test that now covers it. Findings R1 to R8 come
from the first review, C1 to C6 from a second reading of the plan and the specification. A row whose
part is not built yet names the case that will cover it, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 0.7 V the ring's differential slope at a crossing is about 20 mV/ps, so a buffer's input
       pair (14 mV) and a ring stage each cost about 0.7 ps, and the estimated 3 sigma spacing error
       is 3.8 ps against 2.5 ps.
     - serious
     - Resistive phase-averaging network of ideal resistors, steep CMOS final stages, and a
       device-by-device budget at 3.5 GHz.
     - Mismatch bench, row phase_spacing (open, in ``signoff/pending``; doc/notes/phases-budget.rst).
   * - R2
     - A sign-only binary search ends on the band just faster than the target, up to a whole step
       away, which leaves FINE without room at ss_hot with N = 17 or after a 1 % drift.
     - serious
     - A nearest-band step after the binary search, a DAC of 16 % full scale, and a trial of the
       neighbouring band when FINE sits at a rail.
     - Blocks bench, the model's printed ``band_search_margin_pct`` at every corner; logic bench cases ``cold_lock_n*`` and ``ratio_change_standby_drift``, row logic_bench.
   * - R3
     - With Kp doubled and Ki quadrupled for 16 cycles the 1 % drift decays with the normal zero, and
       relock takes 204 to 260 ns with the restart offset and the loop gain 25 % low. A stale TDC
       baseline after standby can rail FINE.
     - serious
     - Reset of the gated ring with a baseline reading whose first difference is discarded, a drift
       measurement over four cycles preloaded into the integrator, and raised gains.
     - Blocks bench, row relock (model, every N, random restart offset and ±25 % gain); logic bench's standby exit cases.
   * - R4
     - Standby part way through the TDC trim leaves the gain 8/3 too high and the loop diverges.
       Standby during band search resumes on a trial band 10 to 15 % off.
     - serious
     - CODES_VALID is set at the first lock. Standby before it abandons calibration and its exit is
       a cold start.
     - Logic bench cases ``standby_at_*``, row logic_bench.
   * - R5
     - A dead DAC segment or an interior band that FINE cannot reach loops through band search for
       ever. A dead gated ring or a wrapped count gives an arbitrary gain with no flag.
     - serious
     - CAL_FAIL after a rail persists through the neighbouring band and a repeated search, or when
       N_ref leaves its window or the counter overflows.
     - Logic bench cases ``cal_fail_dead_dac``, ``cal_fail_dead_ring`` and ``cal_fail_counter_overflow``, row logic_bench.
   * - R6
     - When the gated ring parks on the counted edge, counter and state can disagree by one ring
       cycle.
     - serious
     - One counter, clocked by the regenerative tap whose output the logic reads as s0, so count and
       state agree when the ring stops on the counted edge.
     - TDC bench, row tdc_sweep at every corner.
   * - R7
     - REF keeps clocking about 400 flip-flops in standby, about 0.1 to 0.15 mW that a bench
       counting only leakage would miss.
     - minor
     - The logic's clock is gated in standby except the synchronisers and the wake logic, and the
       standby bench runs the synthesised netlist with REF running.
     - Standby bench, row standby_power (not built, in ``signoff/pending``).
   * - R8
     - Seventy-five reference cycles of the whole IP on transistors take far over 30 minutes a
       corner.
     - minor
     - The speed was measured first, and the loop bench uses the two-run form.
     - Loop bench, its printed ``settle_cpu_minutes`` and ``transistor_cpu_minutes``; doc/datasheet.rst, Simulation cost.
   * - C1
     - Holding parked gated-ring nodes at the rails erases the residue that carries between
       windows, so a 100 ps window with 12 ps stages reads 8 every time and its error never
       averages out.
     - serious
     - No keeper or clamp acts on a ring node. Parked nodes float and keep their charge, and their
       leakage is kept small instead.
     - TDC bench, row tdc_shaping at every corner.
   * - C2
     - A 10 mV threshold offset on a current source of 32 LSB makes the DAC's carries step back by
       several LSB, so the loop hunts across the gap.
     - serious
     - Each DAC leg's weight is set by an ideal resistor in series with a switch whose on-resistance
       is small beside it.
     - DCO bench's DAC mismatch run, ``python3 -m benches.dco --dac`` (outside the sign-off).
   * - C3
     - Dividing the rms difference of the model and the transistors by the initial phase error lets
       a loop gain wrong by a factor of two pass at about 18 %.
     - serious
     - model_error_pct divides the rms difference by the rms of the transistors' own phase-error
       sequence over the same 40 cycles, so the half-gain case reads about 51 %.
     - tests/test_model.py (half-gain loop) and the loop bench, row model_agreement.
   * - C4
     - The reference spur taken from the behavioural settling run misses DAC glitches, supply
       coupling and divider kick-back.
     - serious
     - The spur is taken only from the locked cycles of the transistor run, before its phase step.
     - Loop bench, row ref_spur, from the locked cycles of the transistor runs.
   * - C5
     - Standby during a recalibration keeps a trial band as a valid code, and the exit fails twice
       and raises CAL_FAIL on a healthy part.
     - serious
     - CODES_VALID is cleared whenever a calibration, band search or neighbouring-band trial starts,
       and set again only at lock.
     - Logic bench case ``standby_in_recalibration``, row logic_bench, and the planted fault ``codes_valid_kept``.
   * - C6
     - A change of RATIO by one can lock in the old band with too little FINE range left, so relock
       after standby and a 1 % drift misses 250 ns.
     - serious
     - A register write that changes RATIO clears LOCK and CODES_VALID and starts a band search.
     - Logic bench case ``ratio_change_standby_drift``, row logic_bench.

Review of the first loop
------------------------

The first loop was read again as it was built, with its waveforms, benches and measured costs, and
the plan was revised (L1 to L13). The revised plan was then reviewed once more (F1 to F5).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The settling deck took 21 to 24 ms a Newton iteration, the whole IP about 250 s a nanosecond,
       and every bench stopped at its time limit in CI.
     - serious
     - No kit cells in the loop's decks, the TDC and the phase path. Presets forced at time zero.
       Each bench prints its CPU minutes and takes its worker count from ``ISHLOCK_WORKERS``.
     - Every bench's printed ``cpu_minutes``; CI's wall time in doc/datasheet.rst, Simulation cost.
   * - L2
     - The PFD armed just after a REF edge let the first window stay open 3.7 ns.
     - serious
     - TDC_EN rises on the falling edge after the divider's release.
     - Logic bench's start-up check (tdc_en half a cycle after div_run), row logic_bench.
   * - L3
     - 10 mV on one ring inverter device moved a spacing by 0.81 ps.
     - serious
     - Overdrive chosen for the least delay per millivolt, resistive interpolation of the ring's
       phases.
     - Mismatch bench, row phase_spacing, and the one-device table in doc/notes/phases-budget.rst (open).
   * - L4
     - The buffer's first inverter read a 13 mV/ps node alone.
     - serious
     - A second differential stage reads the averaged pairs before any single-ended device.
     - Mismatch bench, row phase_spacing (open).
   * - L5
     - 10 mV on the 12-fin replica moved the period by 9.6 %.
     - serious
     - Bias devices with overdrive and source degeneration, the replica's amplifier held to a
       fixed reference.
     - Blocks bench's one-device bias runs and ``make dco-seeded`` (``dco_seeded_range`` in ``signoff/pending``).
   * - L6
     - The shaping test could not see shaping, and the TDC was oversized.
     - serious
     - One counter on the counted tap, fewer and complementary gating devices, a shaping run of 33
       windows with its offset fitted, and a park run.
     - TDC bench, rows tdc_shaping, tdc_parked, tdc_sweep and tdc_tap_margin at every corner.
   * - L7
     - The DAC legs were switched to ground on the replica's node.
     - serious
     - Each leg steered by a pMOS pair between the summing node and a dump node held by its own
       amplifier.
     - ``xschem/dump_holder.sch``; the DAC's carry run over seeds, ``python3 -m benches.dco --dac`` (not rerun on the steered DAC).
   * - L8
     - The divider clock buffer drew 111 µA in standby.
     - minor
     - Its bias is gated by the DCO's enable.
     - Standby operating points of the phase path in the DCO bench, ``python3 -m benches.dco --standby``; row standby_power once its bench is built.
   * - L9
     - The mismatch bench compared seeds at different frequencies.
     - serious
     - Each seed is tuned to 3.5 GHz by one corrective run.
     - Mismatch bench, row phase_spacing.
   * - L10
     - The first register gains gave 8.8 to 9.1 MHz at -25 % loop gain.
     - serious
     - Kp 0.625 and Ki 0.03125 by default, read by the model from the register block.
     - Blocks bench, rows phase_margin and bandwidth, every N at nominal and ±25 % gain.
   * - L11
     - The relock figure rests on sequences the logic does not have.
     - serious
     - The boost length is a register shared by logic and model, and the wake time comes from a
       bench.
     - Blocks bench, row relock; logic bench's standby and drift cases, row logic_bench.
   * - L12
     - The model comparison started two cycles before the logic acts.
     - serious
     - Both start from the first reading the filter acts on.
     - Loop bench, row model_agreement.
   * - L13
     - The main job ran for hours in silence and would overwrite a committed plot.
     - minor
     - The main job is ``make loop``, with a line as each run starts and ends, runs under build/
       and plots from ``make plots``.
     - README, ``make loop`` run as a new user would.
   * - F1
     - An unaveraged input pair over a 27 mV/ps node uses more than the whole spacing budget.
     - serious
     - The input pairs drive the averaging network and a differential stage reads it.
     - Mismatch bench, row phase_spacing (open).
   * - F2
     - Degeneration to 2 % per 10 mV starves the ring at ss_hot.
     - serious
     - Overdrive first, then degeneration as far as ss_hot headroom allows.
     - Blocks bench, rows range_low and range_high at ss_hot.
   * - F3
     - A RATIO write in standby or during calibration is lost or starts a loop that diverges.
     - serious
     - The register block keeps its clock and a pending flag is taken at a safe point.
     - Logic bench cases ``ratio_write_*`` in every sequencer state, row logic_bench.
   * - F4
     - The first core-minute budgets did not fit the measured costs.
     - serious
     - Budgets re-tabled with the levers that reach them.
     - Every bench's printed ``cpu_minutes``.
   * - F5
     - The gating kick could make the counter count one edge twice.
     - serious
     - The counted tap has hysteresis above the largest kick.
     - TDC bench, row tdc_tap_margin at every corner.

Review of the logic, model and corners
--------------------------------------

The landing that built the logic, the model's jitter, cold lock and relock and the loop at three
corners was read again with the waveforms of a full sign-off run (G1 to G11). The plan revised
after it was reviewed once more (K1 to K5). K1 and K3 concern the ring and the range and are
covered with the third phase-spacing attempt, so they are not listed here yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The cycle count was taken between DIV edges, the divider's own ratio, so it read N at any
       DCO frequency.
     - serious
     - DCO cycles counted in each buffered REF period from the divider clock's phase, and
       cumulatively against N·k, with DIV − REF back within half a DCO period of the held skew.
     - Loop bench, row lock_count at every corner; tests/test_loop_measure.py (an edge train at
       N + 1 a period reads 1).
   * - G2
     - The transistor cycles started at the target rather than the skew the logic holds, and the
       one step tried had the start error's sign.
     - serious
     - REF placed at the held skew from the TDC's own readings in the alignment run (the held run,
       where a recorded start placed it), the run fails when its placed windows are more than 5 ps
       off, and a DIV-late and a DIV-early step run side by side.
     - Loop bench, row lock_sign at every corner, and its printed ``start_skew_error_ps``;
       tests/test_loop_start.py (a recorded start 5.1 ps off is aligned again).
   * - G3
     - The spur was read over two periods just after PH_EN, on an ideal supply.
     - serious
     - Eight locked periods of a held run from 2 ns after PH_EN, trend removed and averaged over REF periods, with
       the resolution printed; the supply through a package resistance and inductance with on-chip
       decoupling.
     - Loop bench, row ref_spur at every corner; tests/test_loop_measure.py (a known tone).
   * - G4
     - Enable switches in the replica's sources kicked nb at every wake, TDC_RESET was low in reset,
       and the divider clock buffer's tails stepped in 3 ps, so ff_cold stalled.
     - serious
     - No switch in a source, the bias on in standby with only the ring's gate switched and
       clamped, TDC_RESET asserted in reset, the buffer tails on a slow enable edge, and the in-lock
       run started awake.
     - Loop bench at ff_cold inside the sign-off; the blocks bench's printed ``wake_gate_kick_mv``;
       logic bench, row logic_reset and the case ``reset_in_lock``.
   * - G5
     - The ring ran 1.5 to 2.0 % faster with PH_EN low, when band search and the drift reading run,
       and the model computed relock and jitter at N = 16 alone.
     - serious
     - Phase path tails on DCO_EN, PH_EN gating only the stage that drives PH, and PH_EN falling
       a period ahead of DCO_EN; the model at every N; the logic bench's plant with PH_EN.
     - Phase gate bench, rows ph_gate_shift, ph_release_pulse, ph_hold_pulse, ph_held_level and
       ph_standby_level, and the planted fault ``phase_tails_on_ph_en``; the loop bench's printed
       ``ph_gate_shift_pct``; blocks bench, rows relock and jitter for every N.
   * - G6
     - One inverter per side cannot reach the spacing row.
     - serious
     - Third recorded attempt with more cells per side.
     - Mismatch bench, row phase_spacing (open, in ``signoff/pending``).
   * - G7
     - The divider ran at no corner in CI and never below 3 GHz.
     - serious
     - One deck a corner in the blocks bench, RATIO stepped 14 to 17 at the DCO's measured ends.
     - Blocks bench, row divider_count at every corner.
   * - G8
     - At ff_cold every parked level lay under the tap's threshold, so the park run read no parked
       edge.
     - minor
     - Levels placed from the measured threshold and both sides of the counted edge; the run fails
       unless the first-window counts differ.
     - TDC bench, row tdc_parked at every corner (missed at ff_cold, in ``signoff/pending``).
   * - G9
     - The logic bench's plant was a typed example and relock was bounded at 400 ns.
     - minor
     - Plant parameters generated from a recorded blocks run, relock bounded at 250 ns to a 20 ps
       mean, and the missing cases.
     - Logic bench, row logic_bench; ``tests/cases/logic_plant_tt.json`` with its generator
       ``benches/logic_case.py``.
   * - G10
     - The documents quoted figures from different runs.
     - minor
     - Figures only in tables written by ``doc/results.py`` from a named run; plots from a named run
       by ``make plots``.
     - tests/test_results.py and tests/test_plots.py.
   * - G11
     - A garbled worker count ended in a traceback and an empty run folder.
     - minor
     - One parser, ``benches.common.workers``, that names the variable and runs before any folder
       is made.
     - tests/test_common.py and tests/test_loop.py.
   * - K2
     - A bias filter restarting from a rail after standby would push relock past 250 ns.
     - serious
     - The bias and its filtered nodes stay on in standby, and the wake is taken to 0.1 % of the
       final frequency.
     - Blocks bench, row relock at every corner and N, from the wake run's ``wake_ns``.
   * - K4
     - A spur window that shares the step's cycles reads the recovery as a spur.
     - serious
     - The spur window lies in a run held in lock with no step, beside the two step runs from the same
       locked start, with the trend removed.
     - Loop bench, row ref_spur.
   * - K5
     - A run started in lock from the gated ring's operating point can put the first difference a
       whole ring cycle off.
     - moderate
     - TDC_RESET held and the PFD armed before the first REF edge, the first difference discarded,
       and each run checks the TDC's reset reading and FINE after the baseline.
     - Loop bench, row lock_sign (a run fails on a wrong start).
   * - M6
     - No device had junction areas. With them the DCO's top at ss_hot fell to 3.88 GHz.
     - serious
     - Areas per fin in the device symbols, a 24-fin lvt cross-coupled pair, the replica at 1:8.
     - tests/test_junctions.py, blocks bench rows range_high and jitter.
