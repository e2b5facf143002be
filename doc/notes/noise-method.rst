Jitter estimate from device noise and impulse sensitivity
=========================================================

The integrated jitter is a model estimate from simulated sensitivities and device noise. ngspice has
no periodic noise analysis and its devices are silent in transient, so ``benches/noise.py`` measures
the sensitivities in one transient and the device noise with ``.noise`` at held bias points, and
``model/noise.py`` carries each source through the closed loop and integrates it from 10 kHz to
100 MHz. ``python3 -m benches.noise --corner NAME`` runs the bench at one corner, and
``python3 -m benches.noise_plot`` turns its results into the figures below and ``doc/phase_noise.png``.

Ring
----

The kick run is the DCO with its phase path and lane inputs at the band and FINE that give 4 GHz.
Twenty triangular current pulses of 0.5 fC and 4 ps go into ``r0p``, one every 1 + 1/20 periods, so
the kicks walk once through the cycle. All eight differential crossing types are fitted together as
t = a(type) + mT + R(segment), using the crossings from 0.35 periods after each kick onwards, and the
step of R at a kick divided by the charge is the impulse sensitivity h (delay per charge) at the
phase the kick hit. The fit's residual was 8 to 21 fs rms, against shifts of up to 0.77 ps.

The charge is in the linear range. A test run at tt with 24 kicks, started from the operating point,
gave an ISF rms of 0.677 ps/fC and a mean of -0.378 ps/fC at 0.5 fC, and 0.662 and -0.353 ps/fC at
1.0 fC.

The noise of the four devices that drive ``r0p`` (N3, N4, N7 and N8 of stage 0) comes from one copy
of ``ring_stage`` for each kicked phase, with every terminal held at the voltages of the cycle
before the first kick. One ``.noise`` run gives each device's spectrum, on the Sparse solver (the
bench fails when the log names another). The white level is read at 1 GHz and each device's flicker
at 10 kHz and 1 MHz. The band switches were left out, because their noise reaches the node through
the band capacitors (about 7e-26 A²/Hz at 4 GHz, against 1e-22 from the stage's devices).

The cyclostationary form gives the ring's timing-rate noise, with the eight ring nodes alike:

* white: 8 <h² S_w>, the cycle average of the ISF squared times the node's white noise (Gamma_rms);
* flicker: 8 Σ <h √S_f>² over the four devices (Gamma_dc, one device at a time, because the nMOS
  and pMOS devices act where the ISF has opposite signs).

The phase noise is S_φ = (2π f0)² (W + F/f) / (2π f)², single-sided, with L = S_φ / 2.

Supply, DAC and gated ring
--------------------------

A 20 µA step into the ring's supply at the end of the kick run gives the frequency's sensitivity to
current, K_I. The replica bias, the dump holder and the DAC are then run in ``.noise`` with the
codes at their levels and the supply held at its mean in the cycle, and the noise of the current
into the held supply, summed over the bias's devices and over the DAC's, is frequency noise through
K_I. Their white level is the largest of the levels at 1, 10 and 100 MHz, less the flicker, because
this current moves the frequency at the offset itself and nearly all of its jitter comes from 1 to
100 MHz. A level read at 1 GHz, as for the ring's devices, lies above the replica loop's band. It
counted the level shifter's noise, which the loop removes in the band, and a filter on the bias's
reference makes it lower than the level at 1 MHz. The gated ring's stage is held in a rising and a
falling edge with the window open. A white current S on a stage that charges with I moves its edge
by S t / (2 I²) over a stage delay t, so a window of length w (the offset the logic holds in lock)
gathers S w / (2 I²).

Loop
----

L(z) is ``open_loop_z`` with the parameter set's controller at the gain the logic leaves after band
search (``scaled_loop_gain``), nominal and ±25%, for each N from 14 to 17 in its own band. The noise
is measured in the band of N = 16 and carried to the others as the note on scaling the noise of one
band to the other ratios describes. Noise at the reference and the TDC reaches the output's time through L/(1 + L),
the ring's and the DAC's through 1/(1 + L). The sources are:

* ring: the phase noise above;
* TDC: quantisation of LSB²/12 shaped by 1 - 1/z, and the gated ring's jitter in each window;
* DAC: FINE's rounding (K_DCO²/12, held for a reference period), and the DAC's and the bias's
  current noise;
* reference: -130 dBc/Hz at 10 kHz falling 20 dB a decade to a -150 dBc/Hz floor.

Figures
-------

``tt`` takes its model parameters from ``build/runs/blocks-tt/model_params.json``. ``ss_hot`` and
``ff_cold`` have no blocks or loop parameter file in ``build/runs``, so they take the blocks bench's
parameters kept as ``tests/cases/model_ss_hot_fitted.json`` and ``model_ff_cold_fitted.json``. At
those two corners the noise bench ran at the codes of the loop bench's band probe. The figures are
from the replica bias with its filtered reference and 16-fin amplifier pair (see the note on the
second jitter attempt, which also gives the figures of the first cut).

.. list-table:: Noise bench
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band, FINE
     - 11, 272
     - 5, 305
     - 21, 274
   * - Ring frequency (GHz)
     - 4.0001
     - 3.9816
     - 4.0041
   * - ISF rms, mean (ps/fC)
     - 0.748, -0.494
     - 0.755, -0.341
     - 0.550, -0.302
   * - Ring white timing rate (1/Hz)
     - 4.69e-16
     - 3.90e-16
     - 3.12e-16
   * - Ring flicker timing rate at 1 Hz
     - 1.22e-11
     - 1.32e-11
     - 7.00e-12
   * - K_I (Hz/A)
     - 3.31e12
     - 3.52e12
     - 2.89e12
   * - Bias white current noise (A²/Hz)
     - 2.34e-21
     - 2.43e-21
     - 2.62e-21
   * - DAC white current noise (A²/Hz)
     - 6.3e-23
     - 6.8e-23
     - 6.6e-23
   * - noise_cpu_minutes (limit 4)
     - 2.32
     - 1.83
     - 2.93

.. list-table:: Integrated jitter, 10 kHz to 100 MHz (ps rms), model estimate; nominal loop gain, then -25%
   :header-rows: 1

   * - Source (budget)
     - tt
     - ss_hot
     - ff_cold
   * - Ring (3.0)
     - 1.80, 2.00
     - 1.66, 1.85
     - 1.45, 1.60
   * - TDC (1.5)
     - 0.63, 0.46
     - 0.86, 0.63
     - 0.50, 0.36
   * - DAC and bias (1.0)
     - 3.48, 3.87
     - 3.78, 4.21
     - 3.19, 3.54
   * - of which the bias's current noise
     - 3.36, 3.74
     - 3.68, 4.10
     - 3.05, 3.38
   * - Reference (1.0)
     - 0.14, 0.12
     - 0.14, 0.12
     - 0.14, 0.12
   * - Total (limit 5, stretch 4)
     - 3.97, 4.39
     - 4.22, 4.64
     - 3.54, 3.91

With the loop gain 25% high the totals are 3.74, 3.99 and 3.33 ps. The row is met in the estimate,
with 4.64 ps at ss_hot and the loop gain 25% low as the worst case, and the stretch target is not.
The bias's current noise is still the largest source and over its budget. The replica device, its
source resistor and the reference resistor on vr give 57 to 74% of it, mirrored sixteen-fold into
the ring, and the amplifier's pair and mirror 13 to 36%. DAC quantisation and current noise without
the bias are 0.8 to 1.1 ps against their 1.0 ps.

Not modelled
------------

The divider, the retimer, the reference buffer and the phase buffers add no noise in the model, and
the ISF of the other seven ring nodes is taken equal to that of ``r0p``, shifted. The gated ring's
flicker, the supply's noise and the noise folded from above half the reference rate by the sampled
loop are left out, and FINE's rounding is taken as white.
