Phase path: averaging node on a staircase
=========================================

The first cut drove each averaging node from a 2-fin inverter and tied neighbouring
nodes with 2 kOhm. The drivers were weak against the network, so each node moved in
a staircase between about 0.13 V and 0.47 V, and the gate after it switched on a flat
step. With the ring's mismatch switched off, eight seeds gave a spacing sigma of
about 4 ps, and a 10 mV shift of the gate's input nMOS alone moved one phase by
2.6 ps. A node that averages its neighbours must still be in transition when they
switch, which limits its slope to about vdd over two phase spacings (10 mV/ps at
3.5 GHz), and the next stage's threshold then costs far more than the averaging
saves.

The network now sits on the resistor-loaded outputs of the input pairs. The two
buffers that read the same ring stage drive the same phase on one output each, and
those outputs are joined through 100 Ohm, which averages the two pairs' offsets
without slowing the node. Neighbouring phases are tied through 8 kOhm, weak against
the 4.25 kOhm of the loads, so the node keeps its slope.
