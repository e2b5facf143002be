Gain scaling after band search
==============================

With fixed register gains the loop gain followed K_DCO and the TDC's LSB over corners, and the
blocks bench's parameter sets gave 11.8 to 25.9 MHz at tt, 9.7 to 20.7 MHz at ss_hot and 13.7 to
29.9 MHz at ff_cold over N = 14 to 17 and the ±25% gain cases. Band search now ends by measuring the
chosen band's DCO gain, and the PI filter acts on the scaled error ``(e_err * GAIN_SCALE) >>> 6``.

The reading D is the mean period reading N·T_DCO − T_REF at FINE 128 less that at FINE 384, four
restarts each, in TDC units of 1024 a period. It spans 256 LSB, so on a straight DAC curve with the
lock code at mid-scale D is 256 times the loop gain g = K_TDC·K_DCO·T/N. The TDC's gain enters D and
the loop alike and drops out of the product. ``GAIN_SCALE = round(64 * GAIN_TARGET / D)``, clamped to
16 to 255, then runs the loop at GAIN_TARGET / 256 whatever the corner and band.

GAIN_TARGET is 256 times ``design_loop_gain``, the gain at which Kp 0.625 and Ki 0.03125 cross over at
8.5 MHz in s: 256 × 0.3328 = 85.2, so ``GAIN_TARGET_RESET`` is 85. The logic fails the calibration
when the four-restart sum D4 is under GAIN_TARGET.

What is left of the gain error
------------------------------

``scaled_loop_gain`` takes D from the band's quadratic at FINE 128 and 384 and the loop gain at the
lock code, so it holds the DAC curve's bend, the period's curvature between the two codes and the
lock code, and GAIN_SCALE's rounding. The TDC quantisation of the four-restart mean was run with
``measure_gain`` over 200 seeds for each N at each corner.

========  ================  =====================  ============================
Corner    GAIN_SCALE        Loop gain / design     Over 200 seeds of D
========  ================  =====================  ============================
tt        57 to 59          0.96 to 1.01           0.93 to 1.04
ss_hot    68 to 72          0.95 to 1.04           0.91 to 1.10
ff_cold   52 to 55          0.97 to 1.03           0.95 to 1.05
========  ================  =====================  ============================

``margin_cases`` prints the margins at the scaled gain and at ±25% about it. The specification's
rows hold at every corner (``python3 -m model`` on the three fitted parameter sets).

========  =================  =======================  ==============
Corner    Least margin       Bandwidth                Cold lock
========  =================  =======================  ==============
tt        56.4°              10.51 to 22.74 MHz       0.98 µs
ss_hot    56.0°              10.41 to 23.85 MHz       1.02 µs
ff_cold   56.1°              10.62 to 23.55 MHz       0.97 µs
========  =================  =======================  ==============

The ±25% cases are judged about the scaled gain. The measured quantisation is not added to them.
Stacked on the −25% case, the worst reading at ss_hot (0.91) would give 9.9 MHz, and the worst
high reading with the +25% case would give 26.2 MHz.
