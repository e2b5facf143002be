Logic bench
===========

The logic bench runs ``ishlock_logic`` in Icarus inside a plant that closes its loops the way the
analog blocks do, and checks every calibration sequence from the outputs and the register port
alone. ``python3 -m benches.logic`` (or ``make logic-bench``) builds ``tb/tb_calibration.sv`` with
``tb/plant.sv`` and the RTL, writes the plant's parameters into its run folder (``$SIGNOFF_DIR``, or
``build/runs/logic``), runs the cases in ``ISHLOCK_WORKERS`` parts side by side and prints
``failures``, ``cases``, ``unknown_outputs`` and ``cpu_minutes``, with each failed case on stderr.
A case that cannot finish fails by a bound in REF cycles. There are no corners, and the plant's
parameter file and its source are named in the output (``--params``, by default
``tests/cases/logic_plant_tt.json``).

Plant parameters
----------------

The plant takes its parameters from a recorded blocks run. ``make logic-case`` (``python3 -m
benches.logic_case RUN NAME``) turns the run's ``model_params.json`` into ``tests/cases/NAME.json``,
whose first field names the generator, the bench, the corner, the commit and the run folder. The
commit is HEAD when no tracked file differs from it, or the one given with ``COMMIT``. The file also
carries ``ph_gate_shift``, the fraction by which the ring runs faster with PH_EN low than in the
band table, which the tuning runs take with PH_EN high. The generator copies it when the blocks run
recorded it, and otherwise takes it from the same run's wake-up deck, which holds PH_EN low at the
lock codes, against the band table at those codes. The logic bench refuses a parameter file
without it, so a shift of 0 is always one that was written.

======================= ==================================================================
Default case            Source
======================= ==================================================================
logic_plant_tt.json     Blocks bench at tt, commit de9972d: TDC LSB 10.05 ps, N_ref 398,
                        wake 1.40 ns, ph_gate_shift +1.49 % (4.0593 GHz with PH_EN low at
                        band 11, FINE 271)
======================= ==================================================================

Plant
-----

=============== ===============================================================================
Part            Behaviour
=============== ===============================================================================
DCO             The band's quadratic through FINE 0, 256 and 511 from the parameter file, as
                the model interpolates it. The thermometer segments and binary bits form the
                code. It starts the wake time after BIAS_EN and DCO_EN, and stops when either
                falls. With PH_EN low it runs ph_gate_shift faster.
Divider         14 + RATIO DCO cycles a DIV edge, plus 150 ps, counted from the DCO edge after
                DIV_RUN rises. DIV_RUN low holds it.
PFD             UP on REF and DN on DIV, 20 ps after each edge. The window is UP xor DN, BUSY is
                the window, and SIGN is 1 when REF came first. In trim the window is the REF
                toggle, one period open and one closed. The phase flops run only with TDC_EN high,
                TDC_RESET low and TDC_TRIM low, the toggle only with TDC_EN and TDC_TRIM high and
                TDC_RESET low, as in ``pfd_window``.
Gated ring      Runs for the window plus the TDC's window offset at one stage a TDC LSB, and
                keeps its residue between windows. An open window shows the running ring 5 ps
                before REF's falling edge. TDC_RESET clears ring and counter.
Taps, counter   GRO_STATE and GRO_COUNT as ``benches/tdc_decode.py`` reads them. The counter
                counts s0's rising edges and wraps at 64.
=============== ===============================================================================

The bench drives the plant's faults through its tasks: dead thermometer segments, a DAC gain, a
frequency factor, a drift, and the ring's speed (0 for a dead ring). The plant's phase error is the
mean of ``|t_DIV - t_REF - t_target|`` over 16 windows, with t_target the window at which the decoded
error equals TARGET. A relock is timed from the fall of STANDBY to the window from which the mean
over every 8 consecutive windows stays within 20 ps, as the model times it, over the 128 cycles
after STANDBY fell. It must end within 250 ns, and LOCK must be high by the end of those cycles.

Cases
-----

Each case starts from a reset with STANDBY high, writes RATIO if it is not 2, and releases STANDBY.
Calibration steps are recognised from the outputs: the trim by TDC_TRIM, the band search steps by
DIV_RUN's restarts after the trim, the gain measurement by FINE at 128 or 384, and acquisition by
FINE leaving those codes. A locked case ends with LOCK high, CODES_VALID set, the RATIO output as
written and a mean phase error of at most 20 ps.

=========================== =====================================================================
Case                        Expected
=========================== =====================================================================
cold_lock_n14 to n17        Trim, then LOCK within 750 cycles at N = 14 to 17
cal_fail_dead_dac           Every thermometer segment dead, at the ratio furthest from every
                            band's reach: CAL_FAIL within 4000 cycles, LOCK low, BAND, FINE and
                            CODES unchanged over 64 cycles
cal_fail_dead_ring          Ring stopped (N_ref of 0): CAL_FAIL, as above
cal_fail_counter_overflow   Ring at 940 stages a period (the counter wraps to 44): CAL_FAIL
dead_dac_segment            Thermometer segment 8 dead (the one FINE 256 switches on): lock at
                            N = 16, standby, 1 % fast, relock within 250 ns
standby_at_STEP             Standby at the bias wait, trim, each of the five search steps, the
                            nearest-band step, the gain measurement and acquisition, then a cold
                            start. In lock, the codes held and a relock without trim within
                            250 ns on the same band.
standby_in_recalibration    A RATIO change in lock clears CODES_VALID within 16 cycles, then
                            standby exits to a cold start that locks at N = 17
ratio_change_standby_drift  Lock at N = 16, then N = 15, standby, 1 % fast, relock at N = 15
relock_step_down, _up       Target midway between two bands, DAC gain 20 % low, 1 % drift toward
                            the far rail in standby, relock within 250 ns
ratio_write_STEP            RATIO 2 to 1 written in standby, during the wake wait, during the
                            relock, at every calibration step, in the GAIN_SCALE division and in
                            lock: locked at N = 15 and RATIO reads 1. In lock, LOCK and
                            CODES_VALID fall within 8 cycles.
ratio_write_fail            RATIO 2 to 1 written after CAL_FAIL: pending, the RATIO output and
                            CAL_FAIL kept, then a standby cycle with the ring healthy and a cold
                            start that locks at N = 15
loss_of_lock                A 3 % frequency step in lock: LOCK low within 16 cycles, then locked
                            again
reset_in_lock               Enables, LOCK and CAL_FAIL low at once, then a cold start
reset_in_standby            CODES_VALID clear after the reset, then a cold start
register_reset              BAND 16, FINE 256, RATIO 2, TARGET 24, RELEASE 4, CONTROL 0, BOOST 40
register_out_of_range       In standby, a write to each of the 16 addresses with bits beyond its
                            field set, every register read back after each: the field's bits
                            kept, RELEASE 1, BOOST 0 and GAIN_TARGET 0 ignored, the read-only
                            addresses and address 15 unchanged. Then WAITS 0x0100 (both waits
                            under their floor): 2 cycles from DCO_EN to TDC_TRIM in the cold
                            start and to DIV_RUN in the wake, lock and relock.
register_unused             Address 15 reads 0 before and after a write
=========================== =====================================================================

The standby cases also need every enable and LOCK low and the STATUS standby bit set while in
standby. Each part of the run starts with the reset test: RST_N goes from X to 0 at time 0 with
every flop at X, is released after three cycles, and every output bit, REG_RDATA at each of the 16
addresses included, is checked for X or Z after each of the first 64 REF rising and falling edges.
``unknown_outputs`` counts the output bits found unknown, summed over the parts.

The whole bench, 45 cases, takes 0.10 CPU minutes in one part (compile included), against a budget
of 2. With the default case the relocks take 178 to 210 ns, and 106 to 170 ns with the same plant
and ph_gate_shift set to 0. The planted fault ``tests/faults/logic_codes_valid.patch`` fails
``ratio_write_lock`` and ``standby_in_recalibration``.

Not covered: the PRELOAD state is reached only through the cases around it, no case aims at the
repeated band search after 16 cycles out of range, and the plant has no random restart offset, so
each case runs one sequence.
