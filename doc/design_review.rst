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
     - The mismatch bench (row phase_spacing): the DCO, averaging network, buffers and lane inputs at tt over 40 seeds read 7.25 ps, so the finding still stands and the row is listed in ``signoff/pending`` (doc/notes/phases-budget.rst).
   * - R2
     - A sign-only binary search ends on the band just faster than the target, up to a whole step
       away, which leaves FINE without room at ss_hot with N = 17 or after a 1 % drift.
     - serious
     - A nearest-band step after the binary search, a DAC of 16 % full scale, and a trial of the
       neighbouring band when FINE sits at a rail.
     - The model case with the target at the bottom of a band step, the DAC gain 20 % low and a 1 % drift leaves 3.8 % of FINE range (model fitted to the tt DCO runs). The neighbouring-band trial waits for the band-search logic.
   * - R3
     - With Kp doubled and Ki quadrupled for 16 cycles the 1 % drift decays with the normal zero, and
       relock takes 204 to 260 ns with the restart offset and the loop gain 25 % low. A stale TDC
       baseline after standby can rail FINE.
     - serious
     - Reset of the gated ring with a baseline reading whose first difference is discarded, a drift
       measurement over four cycles preloaded into the integrator, and raised gains.
     - The model's relock case, with a random restart offset up to 0.6 ns and the loop gain ±25 %, reads 200 to 208 ns worst of 200 trials at the three corners with the logic's own boost and preload registers (blocks bench). The logic's standby exit does the same steps (doc/registers.rst), and the logic bench's relock cases cover it.
   * - R4
     - Standby part way through the TDC trim leaves the gain 8/3 too high and the loop diverges.
       Standby during band search resumes on a trial band 10 to 15 % off.
     - serious
     - CODES_VALID is set at the first lock. Standby before it abandons calibration and its exit is
       a cold start.
     - Logic bench cases ``standby_at_*`` at each calibration step, each with the exit its step asks for.
   * - R5
     - A dead DAC segment or an interior band that FINE cannot reach loops through band search for
       ever. A dead gated ring or a wrapped count gives an arbitrary gain with no flag.
     - serious
     - CAL_FAIL after a rail persists through the neighbouring band and a repeated search, or when
       N_ref leaves its window or the counter overflows.
     - Logic bench cases ``cal_fail_dead_dac``, ``cal_fail_dead_ring`` and ``cal_fail_counter_overflow``, each ending in CAL_FAIL with
       the codes held.
   * - R6
     - When the gated ring parks on the counted edge, counter and state can disagree by one ring
       cycle.
     - serious
     - One counter, clocked by the regenerative tap whose output the logic reads as s0, so count and
       state agree when the ring stops on the counted edge.
     - The TDC bench sweeps the window's end across both edges of the counted tap in 1 ps steps
       (row tdc_sweep, at most one LSB from a unit step, met at tt, ss_hot and ff_cold in the TDC
       runs of this revision).
   * - R7
     - REF keeps clocking about 400 flip-flops in standby, about 0.1 to 0.15 mW that a bench
       counting only leakage would miss.
     - minor
     - The logic's clock is gated in standby except the synchronisers and the wake logic, and the
       standby bench runs the synthesised netlist with REF running.
     - Standby bench (not built yet, listed in ``signoff/pending``).
   * - R8
     - Seventy-five reference cycles of the whole IP on transistors take far over 30 minutes a
       corner.
     - minor
     - The speed was measured first, and the loop bench uses the two-run form.
     - The speed run (doc/speed.rst) and the loop note (doc/notes/loop-settling-cost.rst): the
       settling run takes 15 to 17 CPU-minutes and the transistor cycles with their start 27 to 31
       at tt.
   * - C1
     - Holding parked gated-ring nodes at the rails erases the residue that carries between
       windows, so a 100 ps window with 12 ps stages reads 8 every time and its error never
       averages out.
     - serious
     - No keeper or clamp acts on a ring node. Parked nodes float and keep their charge, and their
       leakage is kept small instead.
     - The TDC bench's shaping run of 33 windows of dithered length (row tdc_shaping) reads 0.86
       stages at tt, against one stage; at ss_hot short windows read nothing, so the row is
       pending (doc/notes/tdc-shaping-offset.rst).
   * - C2
     - A 10 mV threshold offset on a current source of 32 LSB makes the DAC's carries step back by
       several LSB, so the loop hunts across the gap.
     - serious
     - Each DAC leg's weight is set by an ideal resistor in series with a switch whose on-resistance
       is small beside it.
     - The DCO bench's DAC mismatch run (40 seeds, the DAC current at each side of every thermometer carry).
   * - C3
     - Dividing the rms difference of the model and the transistors by the initial phase error lets
       a loop gain wrong by a factor of two pass at about 18 %.
     - serious
     - model_error_pct divides the rms difference by the rms of the transistors' own phase-error
       sequence over the same 40 cycles, so the half-gain case reads about 51 %.
     - Unit test of the model's agreement figure with a half-gain loop, and the loop bench.
   * - C4
     - The reference spur taken from the behavioural settling run misses DAC glitches, supply
       coupling and divider kick-back.
     - serious
     - The spur is taken only from the locked cycles of the transistor run, before its phase step.
     - The loop bench's transistor run (ref_spur_dbc).
   * - C5
     - Standby during a recalibration keeps a trial band as a valid code, and the exit fails twice
       and raises CAL_FAIL on a healthy part.
     - serious
     - CODES_VALID is cleared whenever a calibration, band search or neighbouring-band trial starts,
       and set again only at lock.
     - Logic bench case ``standby_in_recalibration``, and the planted fault ``codes_valid_kept``, which the
       logic bench catches.
   * - C6
     - A change of RATIO by one can lock in the old band with too little FINE range left, so relock
       after standby and a 1 % drift misses 250 ns.
     - serious
     - A register write that changes RATIO clears LOCK and CODES_VALID and starts a band search.
     - Logic bench case ``ratio_change_standby_drift``.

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
     - The settling deck is 1,213 equations at 8.4 ms an iteration and the whole IP 23 s a
       nanosecond (doc/notes/loop-settling-cost.rst). The TDC bench takes long steps between its
       windows (doc/notes/tdc-cost.rst). The transistor cycles with their start (17 to 19) and the
       whole loop bench (24 to 35) meet their budgets; the settling run (10 to 12), the blocks
       bench at ff_cold (24.5) and the TDC bench (8 to 10) still exceed theirs, in core-minutes a
       corner (doc/datasheet.rst, Simulation cost). CI took 36 minutes.
   * - L2
     - The PFD armed just after a REF edge let the first window stay open 3.7 ns.
     - serious
     - TDC_EN rises on the falling edge after the divider's release.
     - ``rtl/sequencer.sv`` and the logic bench's start-up check (tdc_en half a cycle after
       div_run).
   * - L3
     - 10 mV on one ring inverter device moved a spacing by 0.81 ps.
     - serious
     - Overdrive chosen for the least delay per millivolt, resistive interpolation of the ring's
       phases.
     - Still open. A 32-fin slvt stage cut the ring's share at a fixed bias but shrank the DAC's
       range and was withdrawn; the resistive interpolation slowed the buffers more than it helped
       (doc/notes/phases-ring-change.rst, doc/notes/phases-ring-interpolation.rst).
   * - L4
     - The buffer's first inverter read a 13 mV/ps node alone.
     - serious
     - A second differential stage reads the averaged pairs before any single-ended device.
     - The buffers' share fell from 1.81 to 0.54 ps² a spacing, but the row reads 9.68 ps
       (doc/notes/phases-budget.rst), so phase_spacing stands in ``signoff/pending``.
   * - L5
     - 10 mV on the 12-fin replica moved the period by 9.6 %.
     - serious
     - Bias devices with overdrive and source degeneration, the replica's amplifier held to a
       fixed reference.
     - The blocks bench's one-device bias runs read 4.9 % per 10 mV at worst (3 sigma about 22 %).
       ``make dco-seeded`` over five seeds kept the range covered at ss_hot (4.90 GHz top) and
       ff_cold (3.37 GHz bottom), but five seeds reach about 1.3 sigma, and the ff_cold bottom
       extrapolated to 3 sigma lies near 3.93 GHz (doc/notes/dco-seeded-range.rst).
   * - L6
     - The shaping test could not see shaping, and the TDC was oversized.
     - serious
     - One counter on the counted tap, fewer and complementary gating devices, a shaping run of 33
       windows with its offset fitted, and a park run.
     - TDC bench rows tdc_shaping, tdc_parked, tdc_sweep and tdc_tap_margin at every corner. The
       TDC is 429 transistors with no kit cells. With the headers' and footers' gates aligned, the
       dead zone at ss_hot is gone and every row holds at the three corners (the TDC notes in doc/notes).
   * - L7
     - The DAC legs were switched to ground on the replica's node.
     - serious
     - Each leg steered by a pMOS pair between the summing node and a dump node held by its own
       amplifier.
     - ``xschem/dump_holder.sch``; the DAC's carry run over seeds has not been run on the new DAC.
   * - L8
     - The divider clock buffer drew 111 µA in standby.
     - minor
     - Its bias is gated by the DCO's enable.
     - Standby operating points of the phase path: 62 nA with both enables low.
   * - L9
     - The mismatch bench compared seeds at different frequencies.
     - serious
     - Each seed is tuned to 3.5 GHz by one corrective run.
     - The mismatch bench: all 40 seeds between 3.464 and 3.550 GHz.
   * - L10
     - The first register gains gave 8.8 to 9.1 MHz at -25 % loop gain.
     - serious
     - Kp 0.625 and Ki 0.03125 by default, read by the model from the register block.
     - The blocks bench prints the margin and bandwidth of every N at nominal and ±25 % gain about
       the gain that the band search's DCO-gain measurement leaves (doc/notes/model-gain-scaling.rst).
   * - L11
     - The relock figure rests on sequences the logic does not have.
     - serious
     - The boost length is a register shared by logic and model, and the wake time comes from a
       bench.
     - The logic's standby exit, boost and preload (doc/registers.rst), the model's relock on the
       same registers, the wake-up bench in the blocks bench (``benches/wake.py``), and the logic
       bench's standby and drift cases.
   * - L12
     - The model comparison started two cycles before the logic acts.
     - serious
     - Both start from the first reading the filter acts on.
     - ``model.settle.aligned_response`` and the loop bench (model_error_pct); the start also waits
       for the logic's gain to be valid (doc/notes/loop-settling-cost.rst).
   * - L13
     - The main job ran for hours in silence and would overwrite a committed plot.
     - minor
     - The main job is ``make loop``, with a line as each run starts and ends, runs under build/
       and plots from ``make plots``.
     - README; the main job took 23 minutes of wall time at tt on an otherwise idle machine, over
       the 20 minutes asked.
   * - F1
     - An unaveraged input pair over a 27 mV/ps node uses more than the whole spacing budget.
     - serious
     - The input pairs drive the averaging network and a differential stage reads it.
     - Mismatch bench (row phase_spacing, still missed).
   * - F2
     - Degeneration to 2 % per 10 mV starves the ring at ss_hot.
     - serious
     - Overdrive first, then degeneration as far as ss_hot headroom allows.
     - The top band reaches 5.18 GHz at ss_hot with 4.9 % per 10 mV on the worst bias device.
   * - F3
     - A RATIO write in standby or during calibration is lost or starts a loop that diverges.
     - serious
     - The register block keeps its clock and a pending flag is taken at a safe point.
     - Logic bench cases ``ratio_write_*`` in every sequencer state and ``standby_in_recalibration``.
   * - F4
     - The first core-minute budgets did not fit the measured costs.
     - serious
     - Budgets re-tabled with the levers that reach them.
     - Each bench prints cpu_minutes, and each long run its own ngspice's CPU; the settling run, the
       blocks bench at ff_cold and the TDC bench still exceed theirs.
   * - F5
     - The gating kick could make the counter count one edge twice.
     - serious
     - The counted tap has hysteresis above the largest kick.
     - TDC row tdc_tap_margin: 242 mV of hysteresis against a kick of 5 mV at tt, 212 against 2.3
       at ss_hot, 262 against 7.1 at ff_cold.
