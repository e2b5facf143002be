Co-simulation port width
========================

The first wrapper gave d_cosim one 36-bit output vector. ngspice hung in the
first transient step and Icarus never printed its start-up line. The probe run
with a 23-bit input and a 36-bit output showed the same hang, while the same
module with a 32-bit output ran.

The Icarus shim of d_cosim moves each port as a single 32-bit VPI vector word,
so a wider port cannot be passed. The outputs are now two vectors, code_bits
(25 bits) and control_bits (11 bits). The shim orders the inputs before the
outputs and the outputs by declaration, so the d_cosim instance still lists
its 36 outputs in one order, and the wrapper states the bit order of each
vector.
