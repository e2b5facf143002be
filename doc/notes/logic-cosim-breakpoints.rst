Co-simulation breakpoints
=========================

The first smoke deck at the typical corner, with REF through a kit buffer and
the counter inputs as pulse sources, stopped at 13 ns with "timestep too
small" (timestep 1.25e-24 s) on the supply branch. Three counter sources
switched at that instant, and the adc_bridge events 1 ps later landed one
rounding step away from a breakpoint. Moving the counter edges by 137 ps or
raising the adc_bridge delay to 5 ps made the same deck run, which points at
the breakpoint coincidence rather than the circuit.

The subcircuit text now starts with .option minbreak=1e-15, so breakpoints
closer than 1 fs are merged. The unchanged smoke deck then ran to its end at
every corner that was tried.
