Noise bench start and operating points
======================================

The first kick runs started from the DCO deck's operating point with the ring held, as the tuning
runs do. At ff_cold that operating point did not converge, even with the ring free and with
nodesets on the bias, and the failed attempt cost 32 to 46 CPU seconds before the run could go on
with uic. The kick run therefore always starts with uic from the held ring. Its reference segment
first began at 0.9 ns, and at tt that left the period still moving by 0.2 to 0.5 ps a cycle while
the phase path's enable and the bias settled: the fit's residual doubled to 31 fs and the ISF's mean
moved from -0.44 to -0.24 ps/fC. The reference segment now runs from 1.4 to 2.1 ns, the residual is
8 to 21 fs at the three corners, and a residual over 100 fs fails the run. The DCO deck's nodesets on
the code buffers and the bias matter even with uic: without them the first period at tt was 389 ps,
the period still moved by a few tenths of a picosecond a cycle near 1.4 ns, and the residual rose
to 29 fs.

The supply's noise was first read from the whole DCO deck with its ring nodes held. At ss_hot its
operating point passed through a singular matrix in the code buffers, which the log check rejects,
and the buffers' nodesets fixed that, but at ff_cold the same deck spent over a minute in gmin
stepping. The bias, the dump holder and the DAC now run alone with the codes at their levels, 0.5 s
a corner, and their ring current matches the kick run's (0.756, 0.621 and 0.944 mA at tt, ss_hot and
ff_cold). The gated ring's deck needed a nodeset on the reset's inverse at ff_cold for the same
reason.

ngspice lists a resistor's noise twice, as the device and as its ``_thermal`` part, and the first
sum counted both, which raised the bias's white noise by about 30%. A name is now a part of a device
where cutting its last suffix leaves a device's name.

.. list-table:: Cost of the noise bench (CPU minutes)
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ff_cold
   * - 24 kicks from the operating point, whole-DCO supply deck
     - 2.38
     - 2.01
     - over 4 (stopped)
   * - 20 kicks with uic from 1.4 ns, supply deck alone
     - 2.24
     - 1.73
     - 2.70
