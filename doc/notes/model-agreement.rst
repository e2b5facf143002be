Model against the settling run
==============================

The loop bench's settling run at tt (band 11, FINE preset 272, 176.5 ps at the first acting reading)
read 35.8% against the model, over the limit of 20%. Both loops produced nearly the same FINE
sequence, but the measured phase error undershot to −10 ps and settled at +9 to +12 ps, while the
model undershot to −28 ps and crept back toward zero.

The run itself shows that the DCO and the load delay are as modelled. Each cycle's change of phase
error is 1.355 ps per LSB of the FINE computed one reading earlier, about the lock code of 272, for
every one of the first eight cycles. The model's quadratic gives 1.384 ps per LSB there, and the
same one-reading lag, which is the 1.5 T of the load delay with the DAC's hold. The integrator and
the rounding follow ``rtl/pi_filter.sv`` bit for bit.

The difference is the TDC. Cycle for cycle the transistor TDC read about one stage less than the
model, which put FINE 1 to 4 LSB lower in the first ten cycles (about 14 ps of phase in all), and
the loop held the reading at TARGET with the window about 10 ps longer. The TDC bench's shaping run
fits a constant offset per window to its 32 dithered windows, and at tt that offset is −14.6 ps, so
the gated ring runs for the window less 14.6 ps. The model read the full window. The trim's LSB
already holds the offset, since each trim window has it too.

The model now adds ``tdc_offset_s`` to every window before the ring accumulates it. The value is the
TDC bench's shaping offset at the same corner, a measured block figure, and nothing is fitted to the
settling run.

====================================================  ==========
Model at tt                                           Agreement
====================================================  ==========
As run by the loop bench                              35.8%
Window offset of −14.6 ps (TDC bench, shaping run)    7.1%
Load delay of 2.5 T instead of 1.5 T                  54.4%
Window offset and 2.5 T                               34.4%
DAC slope 2% lower                                    36.8%
Window offset and DAC slope 2% lower                  9.3%
====================================================  ==========

The settling run's logic had no gain scaling, so the comparison runs the model with GAIN_SCALE at
64. ``aligned_response`` takes the scale of the run as an argument.

Still missed
------------

At ss_hot the run reads 70.7%, and the model is not changed for it. The TDC at ss_hot fails its
shaping row (443.6 stages against a limit of 1), and the offset fitted there (+28.4 ps) describes that
fault, not a window offset. The settling run at ff_cold has no recorded result, so its figure of
15.3% was not compared again. Until the loop bench passes the shaping offset to the model, its
printed figure at tt stays at 35.8%.
