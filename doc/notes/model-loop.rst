Phase-domain model
==================

The model in ``model/`` follows the loop one reference cycle at a time with the logic's own
arithmetic, and it evaluates the loop's margins in the z-domain. Every number it uses comes from a
parameter set of one corner, read by ``load_params`` from JSON. The loop design is

.. math::

   L(s) = K_{TDC}\,C(s)\,\frac{K_{DCO}}{N s}\,e^{-1.5 s T}, \qquad C(s) = K_p + \frac{K_i}{sT},

where K_TDC is in units of T/1024 per reference period of phase, K_DCO in Hz per FINE LSB at the
band and code in use, and Ki is per cycle. The backward difference maps C(s) to
``y[k] = y[k-1] + (Kp + Ki) e[k] - Kp e[k-1]``. In the z-domain the DCO is an accumulator of frequency
into phase under the DAC's hold, and the load delay is one further cycle, so
``L(z) = K_TDC K_DCO T / N * C(z) / (z (z - 1))``.

Parameters
----------

=================  ===========================================================================
Key                Meaning
=================  ===========================================================================
corner             Corner name
f_ref_hz           Reference frequency (Hz)
ratio_n            Divide ratio, 14 to 17
band_freq_hz       32 rows of DCO frequency (Hz) at FINE 0, 256 and 511, band 0 the fastest
tdc_lsb_s          Gated-ring stage delay (s)
n_ref              Stage transitions in one reference period
kp, ki             Register gains, each a sum of two powers of two (LSB per unit, per cycle)
target_units       TARGET register (units of T/1024)
delay_cycles       Loop delay in reference periods, a whole number plus the DAC's half period
wake_s             Bias and DCO start time after enable (s)
source             Optional note on where the figures came from
=================  ===========================================================================

A missing, unknown or malformed key raises ``ParameterError``. A band whose quadratic through its
three points does not rise over the whole code range, or bands whose mid-scale frequencies do not
fall with the band number, are rejected too.

Cycle model
-----------

``Loop`` keeps the DCO's phase as the count of DCO cycles still to run at each REF edge, so the DIV
edge is placed exactly even when FINE changes at a REF edge inside the DIV period. The gated ring
accumulates each window in stages and the reading is the integer part of its position, so the
residue carries into the next window as in the circuit. The decode is ``e = (±D * gain) >> 10`` with
``gain = floor(2^20 / N_ref)``, the filter adds Ki e_err to an integrator with 10 fractional bits that
saturates on FINE's range, and ``FINE = clamp(round(I + Kp e_err), 0, 511)`` is loaded one REF edge
after the reading. The first reading after a reset is a baseline. A window longer than half a
period is read as half a period, because the logic samples at REF's falling edge, and the count of
such windows is kept with each trace.

``settle(params, e0_s, cycles, band, fine0, integ0)`` starts from preset codes with a phase error
and returns the phase error ``t_DIV - t_REF - t_target``, FINE and e for each cycle. With a ``plant``
parameter set the DCO runs on other bands than the logic assumes, which is how DAC gain, drift and
band position enter the sequences.

Sequences
---------

``cold_lock_time`` adds the wake time, the trim (eight windows of two cycles, rounded mean), the
band search (five binary steps and the nearer of two bands over four restarts, 72 cycles in all)
and the acquisition with doubled gains until ``|e_err| <= 8`` for 32 cycles. ``relock_time`` takes the
wake time, the baseline and the discarded first difference, reads the drift over four cycles,
preloads the integrator with it through 1 / (K_TDC K_DCO T / N), and runs Kp x2 and Ki x4 for 16
cycles. Both report the time from which the mean absolute phase error over 8 cycles stays within 20 ps.

``band_search_margin`` and ``relock_worst`` place the target midway between two bands'
mid-scale frequencies, moved by the reading's error (two TDC LSB against T) so that the search keeps
the farther band, with the DAC gain 20% low. The relock case also takes the loop gain at 0.75, 1
and 1.25 on top of that DAC gain, a drift of 1% either way and a restart offset drawn uniformly
within ±0.6 ns.

Results on the typical example
------------------------------

These come from ``python3 -m model tests/cases/model_tt_example.json``, a typical-corner set made
for the tests (bands from 2.4 to 6 GHz, about 16% of fine range, 12 ps stages, N_ref 333). No block
bench has produced a parameter set yet, so no corner has been run.

==========================  ===========================  =========
Figure                      Value                        Limit
==========================  ===========================  =========
Kp, Ki                      0.625, 0.03125
Crossover, zero (s design)  8.06 MHz, 1.99 MHz
Phase margin                59.0° (57.2° to 59.3°)       >= 50°
Bandwidth                   14.8 MHz (10.3 to 20.6 MHz)  10 to 25 MHz
Cold lock, worst of 8       0.54 µs                      <= 3 µs
Relock, worst of 200        332 ns                       <= 250 ns
Band-search margin          3.2% (132 LSB), N = 17       none
==========================  ===========================  =========

Kp is set by shifts 1 and 3 and Ki by shift 5 alone. The ranges in parentheses are for the loop
gain 25% low and high. The relock row is not met with the 16-cycle boost, as the note "Relock with
a 16-cycle boost" explains.
