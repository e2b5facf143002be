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
tdc_offset_s       Optional constant added to every TDC window (s), the TDC bench's shaping offset
controller         Optional controller in place of the PI filter, numerator and denominator in z^-1
source             Optional note on where the figures came from
=================  ===========================================================================

A missing, unknown or malformed key raises ``ParameterError``. A band whose quadratic through its
three points does not rise over the whole code range, or bands whose mid-scale frequencies do not
fall with the band number, are rejected too.

Controller
----------

The loop takes its controller as ``Controller(numerator, denominator)``, the coefficients of C(z)
in powers of z^-1, normalised so that the denominator starts with 1. ``controller_z(kp, ki)`` is the
PI filter's backward difference above, and a parameter set without a ``controller`` key uses it at
its own Kp and Ki. The margins, the bandwidth, the jitter's transfers and the cycle model all take
the same controller. An empty list, a leading zero, a coefficient that is not a finite number or a
key other than the two raises ``ParameterError``. A leading zero in the numerator is refused
because the loop's latency is ``delay_cycles`` alone.

The PI filter gives the same figures as the formula ``Kp + Ki z / (z - 1)`` it replaced, within
1e-14 in the margins at all three fitted corners. A pure proportional controller gives the margins
and the closed loop written by hand, and its cycle-by-cycle response at Kp = 1/4 follows the two
real roots of ``x[k+1] = x[k] - x[k-1] / 8`` within a TDC stage.

Cycle model
-----------

``Loop`` keeps the DCO's phase as the count of DCO cycles still to run at each REF edge, so the DIV
edge is placed exactly even when FINE changes at a REF edge inside the DIV period. The gated ring
accumulates each window, plus its constant offset, in stages, and the reading is the integer part of
its position, so the residue carries into the next window as in the circuit. The decode is
``e = (±D * gain) >> 10`` with ``gain = floor(2^20 / N_ref)``. The filter takes the scaled error
``(e_err * GAIN_SCALE) >> 6``, adds Ki times it to an integrator with 10 fractional bits that
saturates on FINE's range, and loads ``FINE = clamp(round(I + Kp e), 0, 511)`` one REF edge after
the reading. The first reading after a reset is a baseline. A window longer than half a period is
read as half a period, because the logic samples at REF's falling edge, and the count of such
windows is kept with each trace.

The PI filter runs in the logic's integer arithmetic. Any other controller runs as its difference
equation in floating point on ``e_err * GAIN_SCALE / 64``, added to the starting FINE, with its output
held within FINE's range and carried so into its recursion. The sequences' raised gains scale the
PI filter's two paths, so another controller runs without them. Given as coefficients, a
proportional controller takes the same codes as the integer filter with Ki = 0 at GAIN_SCALE 64.

``settle(params, e0_s, cycles, band, fine0, integ0)`` starts from preset codes with a phase error
and returns the phase error ``t_DIV - t_REF - t_target``, FINE and e for each cycle. With a ``plant``
parameter set the DCO runs on other bands than the logic assumes, which is how DAC gain, drift and
band position enter the sequences.

Sequences
---------

The sequences take their counts from the register block's reset values (``reset_registers``) and
the logic's own steps.

=================  ==========================================================================
Step               REF cycles
=================  ==========================================================================
Bias wait          ``BIAS_WAIT_RESET`` (25)
Trim               8 windows of two cycles, rounded mean
Band search        5 binary steps, then 4 restarts on each of two bands, 7 cycles a restart
Gain measurement   4 restarts at FINE 128 and 4 at 384, 7 cycles a restart, then 7 for the scaling
Launch             5, TDC reset and the divider's release
Wake wait          ``WAKE_WAIT_RESET`` (10), then 2 to the first window
Relock boost       ``BOOST_CYCLES_RESET`` (40) with Kp x2 and Ki x4
=================  ==========================================================================

``cold_lock_time`` runs the steps above and then the acquisition with Kp and Ki doubled until
``|e_err| <= 8`` for 32 cycles. A D4 under GAIN_TARGET fails the calibration and gives no time.
``relock_time`` waits, takes the baseline and discards the first difference, reads the drift over
four cycles and preloads the integrator with ``slope * 256 / D``, then runs the boost. In both, FINE
at a rail for 64 cycles moves to the neighbouring band with the integrator at mid-scale. Both report
the time from which the mean absolute phase error over 8 cycles stays within 20 ps. ``validate``
rejects a ``wake_s`` longer than the wake wait, because the logic would read an unsettled ring.

``band_search_margin`` and ``relock_worst`` place the target midway between two bands'
mid-scale frequencies, moved by the reading's error (two TDC LSB against T) so that the search keeps
the farther band, with the DAC gain 20% low. The relock case also takes the loop gain at 0.75, 1
and 1.25 of the scaled one, as a reading D off by that factor, with a drift of 1% either way and a
restart offset drawn uniformly within ±0.6 ns. After those 200 trials come 24 more from the ratio's
own lock codes in the tuning table as measured, with the same gains, drifts and offsets.
``relock_cases`` runs the trials for each N from 14 to 17 and gives the worst for each N and loop
gain case, in the margins' order.

Margins for every ratio
-----------------------

``margin_cases`` gives the phase margin and the closed-loop bandwidth for N = 14 to 17, each at
nominal loop gain and 25% low and high, with a label for each case. Every N is judged on its own
band and lock code, at the loop gain that its GAIN_SCALE leaves (note "Gain scaling after band
search").
The command prints the two figures, and then the relock, once for each of the twelve cases, in the
order N = 14 to 17 and nominal, low, high, and then the labels in the same order.

Comparison with the settling run
--------------------------------

The logic acts on the TDC from its second window. DIV_RUN rises on REF edge r and TDC_EN on the
falling edge after it, so the window of r + 1 is the baseline and the window of r + 2 is the first
reading the filter acts on, with FINE loaded on r + 3. A busy baseline sample is repeated and moves
this one edge later. ``first_acting_edge`` finds that reading among a run's DIV edges from the REF
edges, the DIV edges and the time at which DIV_RUN rises, and a test runs the sequencer in Icarus to
hold the count of edges to the logic. When a run's first DIV edge pairs with the release edge, the
first acting reading is its third DIV edge (index 2).

``aligned_response(params, errors_s, band, fine, start)`` starts the model at that reading, with the
measured phase error there, the preset FINE and the integrator at that FINE, and has the model act on
its first reading. Both sequences are returned from the start, index for index, with
``model_error_pct``, the rms difference over the 40 cycles after the start as a percentage of the rms
of the measured response over the same cycles. A response 1.5 times the model's reads 33.3%, and
the same run misaligned by one cycle reads 21 to 30% on the typical example, so a one-cycle slip alone
fails the specification's 20%.

Results on the typical example
------------------------------

These come from ``python3 -m model tests/cases/model_tt_example.json``, a typical-corner set made
for the tests (bands from 2.4 to 6 GHz, about 16% of fine range, 12 ps stages, N_ref 333), with the
register defaults. The fitted parameter sets of the three corners are in the note "Gain scaling
after band search".

==  ====  =====  ==========  ===============  ===============  ===============
N   Band  FINE   GAIN_SCALE  Nominal          Loop gain -25%   Loop gain +25%
==  ====  =====  ==========  ===============  ===============  ===============
14  16    247.0  67          58.7°, 16.1 MHz  59.4°, 11.0 MHz  56.5°, 22.6 MHz
15  13    238.8  67          58.6°, 16.1 MHz  59.4°, 11.1 MHz  56.5°, 22.7 MHz
16  11    283.4  66          58.8°, 15.4 MHz  59.4°, 10.7 MHz  56.9°, 21.6 MHz
17  8     217.1  68          58.5°, 16.7 MHz  59.4°, 11.4 MHz  56.1°, 23.5 MHz
==  ====  =====  ==========  ===============  ===============  ===============

==========================  ===========================  =========
Figure                      Value                        Limit
==========================  ===========================  =========
Cold lock, worst of 8       0.99 µs                      <= 3 µs
Relock, worst of 224        208 ns (N = 15, gain -25%)   <= 250 ns
Band-search margin          3.2% (132 LSB), N = 17       none
==========================  ===========================  =========
