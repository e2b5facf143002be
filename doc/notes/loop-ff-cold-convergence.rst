Whole-IP convergence at ff_cold
===============================

The transistor run of the loop bench runs at tt and ss_hot with ngspice's default charge tolerance
and a 5 ps largest step. At ff_cold it stops with "timestep too small" and is run again at
``chgtol=5e-16``, which takes about 1.6 times the steps. The stall was traced with short runs of the
alignment deck at ff_cold (band 20, FINE 232, three slow cycles), of the wake-up deck (DCO, phase
path, lane inputs and divider, enables through bit buffers, no logic) at the default tolerance, and
of a cut-down wake-up deck that keeps only the replica bias, the bit buffers and one DAC segment.
All three stall within a minute of CPU.

Cause
-----

The solution of the Newton iteration turns into NaN. With ngspice's debug output on, every failed
iteration of the alignment deck reports a NaN at its first free node, the REF driver's mid node, and
the wake-up decks report one at the enable driver's mid node. The node that the "timestep too small"
message names is the first node in netlist order that failed the convergence test before the NaN
appeared. It is a bit buffer's mid node in every run and changes between runs of the same deck, so
it does not point at the fault. Where the message reads "cause unrecorded", no node failed the
test before the iterate became NaN.

Once one iteration has produced a NaN, every smaller step fails as well, each after 100 iterations,
down to a step of 6e-24 s (1,414 iterations at the last time point). ngspice evaluates the OSDI
devices at the last iterate of a rejected step, not at the last accepted point, so the retry starts
from the NaN. The built-in SPICE transistor models extrapolate their terminal voltages from stored
states at a new step and would not carry it over.

The NaN comes from a step that crosses a fast edge inside the IP. At the default tolerance
truncation error never limits the step, because the node charges are far below 10 fC (TDC bench
convergence note), so the step stays at its 5 ps cap, while a gate of the IP switches within a few
picoseconds at ff_cold. The Newton iteration then starts far from the solution, and the BSIM-CMG
source that the OSDI model is built from has no voltage limiting, so nothing holds an iterate inside
the supply range. At −20 °C the subthreshold exponentials are the steepest of the three corners.

Several events of the start trigger it, each on its own.

=====================================  =====================================================
Event                                  What switches within one 5 ps step
=====================================  =====================================================
bias_en rises (1.38 ns)                The replica bias reference. With the enable off, the
                                       sources of its diode and tail (t2, t1) sit at 0.57 V
                                       and 0.33 V, and they fall by about 0.45 V in 4 ps.
dco_en rises (1.39 ns)                 Among others the tails of the divider clock buffer,
                                       whose nodes sit at 0.10 to 0.17 V while it is off.
Divider's first clock (3.42 ns)        The divider clock buffer's inverters and the
                                       prescaler's input stage, both mid-rail at one point.
=====================================  =====================================================

No node without a DC path is behind it. A shunt of 1 TΩ on every node and a gmin of 1e-10 leave
the cut-down deck stalling at the same instant, and KLU stalls there too. Holding the TDC's reset
low leaves the alignment deck stalling at 1.3835 ns, and holding bias_en and dco_en low inside the
DCO lets it run past the start. An isolated PMOS, on its own gate source between two resistors and
connected to nothing else, turns a passing cut-down deck into a stalling one. A circuit fault cannot
depend on a device that is not connected to it, so whether a given step ends in a NaN depends on the
order and rounding of the linear solve, and the fast edge only sets where it can happen.

What was tried
--------------

Removing one trigger moves the stall to the next. With the bias reference enabled from the supply
ramp, the alignment deck stalls at 1.3935 ns when dco_en rises. With 20 fF on the DCO's three
internal enable nets, so that bias_en, dco_en and ph_en switch more slowly inside the DCO, the
wake-up deck runs, and the alignment deck passes both enables and stalls at 3.4184 ns at the
divider's first clock. A capacitance of 0.1 fF on every node (``cshunt``) passes the enables and
stalls at 2.57 ns. Full-length runs with a 4 ps largest step or with gear integration stalled in the
100 ps supply ramp or just after it. In the cut-down deck a breakpoint just before the failing step,
a 1 ps largest step or ``chgtol=1e-16`` each run, and ``chgtol=5e-16`` stalls. ``newtrunc`` and
``pivrel=0.5`` change nothing that holds from one deck to the next.

The alignment run of three slow cycles at ``chgtol=5e-16`` runs its 13.5 ns in 9.6 CPU-minutes.

Outcome
-------

No netlist was changed. The stall is a property of the simulation at this step and tolerance, not of
a node of the IP, and softening one edge only moves it to the next. The transistor run at ff_cold
therefore keeps its retry at ``chgtol=5e-16``, where truncation error shortens the steps across the
edges. A first attempt at the default tolerance costs 40 to 80 s of CPU before it stops.

Later
-----

The transistor runs now start with the bias and ring awake from the supply ramp, behind a package
supply, so ``bias_en`` and ``dco_en`` no longer switch. At ff_cold the alignment deck still stalls
at the default tolerance, at 3.24 ns, just after a falling edge of REF's fast start-up edges, which
fits the account above: any fast edge can start it. A 2.5 ps largest step at the default tolerance
runs the same deck in 248 CPU-seconds against 392 at ``chgtol=5e-16`` with a 5 ps step, and the
two put the divider clock within 6.2 ps of each other after 11 ns. A stalled run is now retried at
2.5 ps first (note "Transistor cycles that can fail", section "Step and tolerances").

A later stall of the alignment deck at 2.53 ns came from the start, which left the phase path
enabled while PH_EN was low (note "Phase path enabled at the start of the whole-IP runs"). With
that fixed the deck still stalls at 5 ps, at edges of the phase path and in a TDC window.
