Logic bench, unknown outputs
============================

The first run of the logic bench counted unknown outputs at every REF edge
although every output showed a known value. Icarus evaluates $isunknown of a
concatenation as true inside an if statement while the same call prints 0.
The bench now tests the reduction XOR of all outputs against X, which is X
exactly when a bit is X or Z.

The next run still counted one unknown output, at the first REF edge. RST_N
was initialised to 0 in its declaration, which makes no negedge event, so the
asynchronous resets waited for the first clock. The bench now drives RST_N
from X to 0 at time 0, as a reset pin does at power-up, and the outputs are
known from the first instant.
