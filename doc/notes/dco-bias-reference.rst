DCO bias reference voltage
==========================

The replica bias first held the replica drain, vr, at the ring's virtual supply, vtop. The ring
current was then sixteen times vtop times the conductance on vr, so the bias itself behaved as a
conductance, and the ring does too (its current at a fixed vtop hardly depends on the band). The
operating point is where two nearly proportional curves cross, so the loop that holds vr at vtop
has little gain, and any offset in it is amplified into vtop.

With the slvt ring stage and the degenerated bias devices this showed up in the tuning runs at tt,
band 9. After the start from the operating point the frequency was still moving 1.2 % within the
first measuring window, a step from FINE 256 to 511 took more than 1 ns to settle, and vr sat 10 to
39 mV below vtop instead of on it.

The amplifier now holds vr at vref, two thirds of vdd from a resistor divider that is switched off
with the bias. The replica current, and sixteen times it in the ring, is set by vref and the
conductance on vr alone, and vtop settles wherever the ring draws that current. The DAC's share
of the current is still a ratio of resistors. In the same run the first window moved 0.08 %, and
the steps from FINE 0 to 256 and from 256 to 511 settled in about 0.3 and 0.5 ns.

The starving device's drain (vtop) and the replica's drain (vref) now differ by a few tens of
millivolts, which moves the mirror ratio through the devices' output resistance. That error scales
the base current and every DAC leg alike, so it shifts the absolute frequency, which band search
absorbs, and leaves the DAC's fractional gain alone.
