Logic bench
===========

The logic bench runs ``ishlock_logic`` in Icarus inside a plant that closes its loops the way the
analog blocks do, and checks every calibration sequence from the outputs and the register port
alone. ``python3 -m benches.logic`` (or ``make logic-bench``) builds ``tb/tb_calibration.sv`` with
``tb/plant.sv`` and the RTL, writes the plant's parameters into its run folder (``$SIGNOFF_DIR``, or
``build/runs/logic``), runs the cases in ``ISHLOCK_WORKERS`` parts side by side and prints
``failures``, ``cases``, ``unknown_outputs`` and ``cpu_minutes``, with each failed case on stderr.
A case that cannot finish fails by a bound in REF cycles. There are no corners, and the plant's
parameter file is named in the output (``--params``, by default the model's typical example).

Plant
-----

=============== ===============================================================================
Part            Behaviour
=============== ===============================================================================
DCO             The band's quadratic through FINE 0, 256 and 511 from the parameter file, as
                the model interpolates it. The thermometer segments and binary bits form the
                code. It starts the wake time after BIAS_EN and DCO_EN, and stops when either
                falls.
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
error equals TARGET.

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
standby_at_STEP             Standby at the bias wait, trim, each of the five search steps, the
                            nearest-band step, the gain measurement and acquisition, then a cold
                            start. In lock, the codes held and a relock without trim within 100
                            cycles on the same band.
standby_in_recalibration    A RATIO change in lock clears CODES_VALID within 16 cycles, then
                            standby exits to a cold start that locks at N = 17
ratio_change_standby_drift  Lock at N = 16, then N = 15, standby, 1 % fast, relock at N = 15
relock_step_down, _up       Target midway between two bands, DAC gain 20 % low, 1 % drift toward
                            the far rail in standby, relock within 100 cycles
ratio_write_STEP            RATIO 2 to 1 written in standby, during the wake wait, during the
                            relock, and at every calibration step and in lock: locked at N = 15
                            and RATIO reads 1. In lock, LOCK and CODES_VALID fall within 8 cycles.
loss_of_lock                A 3 % frequency step in lock: LOCK low within 16 cycles, then locked
                            again
reset_in_lock               Enables, LOCK and CAL_FAIL low at once, then a cold start
reset_in_standby            CODES_VALID clear after the reset, then a cold start
register_reset              BAND 16, FINE 256, RATIO 2, TARGET 24, RELEASE 4, CONTROL 0, BOOST 40
register_out_of_range       RELEASE 1, BOOST 0 and GAIN_TARGET 0 ignored, the old value read back
register_unused             Address 15 reads 0 before and after a write
=========================== =====================================================================

The standby cases also need every enable and LOCK low and the STATUS standby bit set while in
standby. Each part of the run starts with the reset test: RST_N goes from X to 0 at time 0 with
every flop at X, is released after three cycles, and every output bit, REG_RDATA at each of the 16
addresses included, is checked for X or Z after each of the first 64 REF rising and falling edges.
``unknown_outputs`` counts the output bits found unknown, summed over the parts.

The whole bench takes 0.14 CPU minutes in one part and 0.15 in two (compile included), against a
budget of 2. The sign-off runs it with the typical example. Run by hand with the fitted tt, ss_hot
and ff_cold parameter sets in ``tests/cases``, the present logic passes every case with each.

Not covered: the SCALE and PRELOAD states are reached only through the cases around them, no case
aims at the repeated band search after 16 cycles out of range, a RATIO write after CAL_FAIL is not
tried, and the plant has no random restart offset, so each case runs one sequence.
