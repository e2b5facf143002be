Phase path: self-biased comparator after the network
====================================================

To remove the threshold offset of the stage after the averaging network, the stage
was tried as an inverter fed through a 5 fF coupling capacitor and biased by a
500 kOhm resistor from its own output. Two faults showed in the nominal run of that
variant. The bias point took several nanoseconds to settle, longer than the bench's
settling time, and because the inverter's output is rail to rail the resistor sets
the duty cycle of the output and not the inverter's threshold. The duty-cycle loop
has a gain of about 2 vdd / (slope x period), about 0.5 here, so only a third of the
offset cancels. The variant was dropped.
