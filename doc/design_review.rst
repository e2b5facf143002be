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
     - The model's relock case, with a random restart offset up to 0.6 ns and the loop gain ±25 %, reads 196 ns worst of 200 trials once the raised gains are held for 40 cycles and the integrator stops at the FINE rails (model fitted to tt). The standby exit in the logic is not built yet.
   * - R4
     - Standby part way through the TDC trim leaves the gain 8/3 too high and the loop diverges.
       Standby during band search resumes on a trial band 10 to 15 % off.
     - serious
     - CODES_VALID is set at the first lock. Standby before it abandons calibration and its exit is
       a cold start.
     - Logic bench cases for standby at each calibration step (not built yet, listed in
       ``signoff/pending``).
   * - R5
     - A dead DAC segment or an interior band that FINE cannot reach loops through band search for
       ever. A dead gated ring or a wrapped count gives an arbitrary gain with no flag.
     - serious
     - CAL_FAIL after a rail persists through the neighbouring band and a repeated search, or when
       N_ref leaves its window or the counter overflows.
     - Logic bench cases for each failure (not built yet, listed in ``signoff/pending``).
   * - R6
     - When the gated ring parks on the counted edge, counter and state can disagree by one ring
       cycle.
     - serious
     - Two counters half a ring cycle apart, ca on the rising and cb on the falling edge of s0, and
       the decode takes the one that is far from its own edge.
     - The TDC sweep of the window's end across the rising edge of s0 in 1 ps steps read 13, 14, 14, 14, 14 and 15 stages, monotonic within one LSB (transistors, tt). The falling edge that cb counts was not swept.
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
     - The speed run (doc/speed.rst) and the settling-run note (doc/notes/loop-settling-cost.rst). The settling run takes about four CPU-minutes a reference cycle, so the loop bench does not finish within its time limit and its rows stand in ``signoff/pending``.
   * - C1
     - Holding parked gated-ring nodes at the rails erases the residue that carries between
       windows, so a 100 ps window with 12 ps stages reads 8 every time and its error never
       averages out.
     - serious
     - No keeper or clamp acts on a ring node. Parked nodes float and keep their charge, and their
       leakage is kept small instead.
     - The TDC shaping run repeats a 92 ps window six times without reset. The summed count strayed by 1.47 stages from the summed time at the ring's gate, against one stage, so this case is still open (doc/notes/tdc-shaping-offset.rst).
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
     - Logic bench case of standby during a recalibration (not built yet, listed in
       ``signoff/pending``).
   * - C6
     - A change of RATIO by one can lock in the old band with too little FINE range left, so relock
       after standby and a 1 % drift misses 250 ns.
     - serious
     - A register write that changes RATIO clears LOCK and CODES_VALID and starts a band search.
     - Logic bench case of a ratio change followed by standby and a drift (not built yet, listed in
       ``signoff/pending``).
