Ring stage: fewer fins for overdrive, tried and withdrawn
=========================================================

The ring stage keeps its first-cut devices (rvt, 128-fin inverters and a 64-fin cross-coupled
pair at 40 nm). A stage of slvt devices with 32-fin inverters and a 16-fin cross-coupled pair,
with a fixed ideal 9 fF on each output in place of part of the removed device capacitance,
was tried to raise the overdrive of the devices that set the ring's crossings, and it was
withdrawn.

At a fixed starving bias with the phase path (second pair included) and the lane inputs, a
10 mV shift on one device moved the spacings as follows.

==========================  ==========  ==================  ==================
Ring stage                  Ring (GHz)  Inverter pMOS (ps)  Inverter nMOS (ps)
==========================  ==========  ==================  ==================
rvt, 128 and 64 fins        3.63        1.26                2.04
slvt, 32 and 16 fins, 9 fF  3.57        0.97                1.39
==========================  ==========  ==================  ==================

The figures are the rms of the eight spacing shifts.

In the DCO the smaller stage failed in two ways.

- For the same frequency it needs about 14 % less current, and its vtop at the top of the range
  is about 60 mV higher (0.57 V at 6.1 GHz against 0.51 V at 6.2 GHz with a fixed starving gate),
  which leaves the starving device little headroom. Over 40 seeds at band 17 the DAC moved the
  frequency by only about 0.010 % per LSB, against 0.035 % per LSB with the first-cut stage, so
  FINE would cover about ±2.6 % instead of ±8 %.
- The mismatch bench gave a spacing error of 7.78 ps, no better than the first cut.

Any later change of the ring stage must be measured in the DCO with its replica bias, not at a
fixed starving gate, because the devices' overdrive and the DAC's gain both follow the
starving device's headroom.
