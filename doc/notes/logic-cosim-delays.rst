Co-simulation delays
====================

In the first probe run every logic output reached SPICE a full nanosecond
after the REF edge that caused it. d_cosim has its own output delay parameter,
which defaults to 1 ns like the bridges. The subcircuit now sets it to 30 ps,
about a kit flip-flop's clock-to-output delay, and sets the adc_bridge delays
to 1 ps and the dac_bridge edges to 10 ps explicitly.
