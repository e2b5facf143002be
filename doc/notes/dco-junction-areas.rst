DCO on junction areas
=====================

With junction areas on every device (``doc/datasheet.rst``, Blocks), the ring's fastest code at
ss_hot (band 0, FINE 511) ran at 3.882 GHz, against 5.169 GHz without them, and missed the
specification's 4.25 GHz. The ring current hardly moved (0.669 mA either way). Each ring node
carried the drains of a 128-fin inverter and a 64-fin cross-coupled pair, and the gates of the next
stage's pair, none of whose junctions the sizing had seen.

The cross-coupled pair was the lever. Each variant below changed the pair alone, and the other
devices kept their junction areas. The top is band 0 at FINE 511 at ss_hot and the bottom band 31
at FINE 0 at ff_cold, from tuning runs of the DCO with its phase path and lane inputs.

==================  ==============  ================  ==========================================
Pair                ss_hot top      ff_cold bottom    Wake-up from standby
                    (GHz)           (GHz)
==================  ==============  ================  ==========================================
64 rvt fins         3.882           2.655             every corner
48 rvt fins         4.289           2.836             every corner
32 rvt fins         4.760           3.030             latched at ss_hot (band 3, FINE 267)
24 rvt fins         5.017           3.130             not run
16 rvt fins         5.291           3.229             not run
32 slvt fins        4.233           2.555             every corner
32 lvt fins         4.536           2.839             every corner
24 lvt fins         4.852           2.987             every corner, and bands 0 to 31 at ss_hot
==================  ==============  ================  ==========================================

The 32-fin rvt pair gave the range with even margins in the tuning runs, which start from a
differential initial condition. In the wake-up run at ss_hot the ring instead settled with both
sides of every stage equal, r0p and r0n at 21 mV and r1p and r1n at 0.40 V with vtop at 0.43 V, and
never oscillated. All four stages invert the common mode, so that state is a latch, and at the
ss_hot supply a 32-fin rvt pair has too little gain at those levels to pull the two sides apart. The
lvt pair has that gain at the same fins, and 24 lvt fins keep the ss_hot top 14 % above 4.25 GHz and
the ff_cold bottom 15 % under 3.5 GHz.

The smaller pair raised the ring's frequency gain from current by about 8 % at tt (3.58 against
3.31 THz/A at 4 GHz), and with the gated ring slowed by its own junctions (16.9 against 14.2 ps a
stage at ss_hot) the jitter at ss_hot read 4.46 to 5.24 ps against the specification's 5 ps. The
bias's white current noise was 59 % from the replica branch (replica device 30 %, reference
resistor 15 %, replica source resistor 14 %, at 10 MHz) and 33 % from the amplifier and its
mirror. The replica branch reaches the ring at the mirror ratio, while the amplifier's noise
reaches it as a share of vref whatever the ratio, so the ratio went from 1:16 to 1:8: the replica
has 32 fins and 400 Ω, the reference resistor 5.8 kΩ, the DAC legs 9 MΩ a LSB with their switches
doubled, and the dump holder 8 fins. The jitter at ss_hot then read 4.02 to 4.72 ps in the blocks
bench (signoff sim of commit 3574368), against 4.20 to 4.93 ps before the junction areas. The doubled replica branch costs about 37 µW more in standby at tt,
where the DCO and bias draw 144 µW.

At ff_cold every tuning run starts with ``uic``, and the first slot of the middle run read band 17
at FINE 256 1.7 % above the straight line between its ends, where the other bands read 0.35 %. The
bias left its rail after 0.8 ns and rang until about 2.2 ns, and the slot's window opened at 1.5 ns.
Band 17's middle then lay above band 16's, which the model's parameters reject. Such a first slot
now settles 2.5 ns.

The same run showed a band without a measured middle being used. The bench ran the middles of the
bands nearest the four ratios on the straight lines between their ends, and a measured middle,
0.4 to 0.5 % above its line, could leave another band nearer. At tt band 9 was run for 4 GHz and
the model then locked N = 16 in band 10. The bench now runs the middle of every band that becomes
nearest a ratio, in up to three passes.
