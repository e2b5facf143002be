DCO replica bias start-up
=========================

The first replica bias took more than 4 ns to bring vtop up, and the ring had not started by the end
of a 4 ns run at band 0, FINE 256. Its amplifier had a resistor tail and a 100 fF compensation
capacitor on its output. While vtop and the replica drain were still low, the input pair left only
a few tens of millivolts across the tail resistor, so the amplifier ran on 3 to 8 µA and slewed at
well under 0.1 V/ns. The start-up gate released as soon as vtop passed its threshold, the replica
drain then stood above vtop, and the slow amplifier let the gate line float back up, so the
currents collapsed a second time before the loop took hold.

The tail is now a mirror of a resistor reference (about 30 µA, still switched off by bias_en), the
input pair is at minimum length so that it works at a common mode of 0.35 V, the compensation
capacitor is 20 fF, and the start-up gate both pulls the gate line down and lifts the amplifier
output towards its operating point. The vtop decoupling was cut from 500 fF to 400 fF after a 200 fF
trial showed that the slow mode of vtop sets the end of the settling. With these changes the bias
settles within 0.8 ns of the supply ramp, a FINE step from 0 to 511 settles in about 0.4 ns without
ringing, and the frequency measured from 1 ns agrees with the one measured over the last 1.5 ns of
the run within 0.05 %.

The compensation capacitor was later raised to 60 fF, because 20 fF left the replica loop in a
limit cycle at ff_cold (see the note on the replica loop ringing). The bias then settles within
0.9 to 1.7 ns of the enables over the three corners. It is 75 fF since the amplifier's input pair
was doubled for its noise, and the wake-up takes 0.95 to 2.0 ns.

The start-up gate was removed when the bias came to stay on in standby, because it sensed vtop,
which now sits at zero whenever the ring is off (see the note on the replica bias kept on in
standby).
