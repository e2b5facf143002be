DCO bench start from an operating point
=======================================

The first tuning decks let ngspice compute the DC operating point of the enabled DCO and then ran
the transient. The operating point converged only after gmin stepping, with the ring at its
metastable point (every node near mid-supply), and the transient then advanced in steps of a few
femtoseconds, about 3 ps of simulated time in 10 minutes. With the KLU solver the operating point
failed outright with singular-matrix warnings.

The decks then skipped the operating point (``uic``), ramped the supply and the enables from zero in
20 ps and set r0p at 0.3 V and r0n at 0 V. That start is slow: the bias needs about 0.8 ns after the
ramp, and the first nanosecond of every run was thrown away.

The tuning deck (``benches/dco_tune.sp``) now holds all eight ring nodes with ``.ic`` in a
travelling-wave state (r0p and r1p high, r2p and r3p low, the n nodes opposite, high at 0.6 vdd)
and lets ngspice find the operating point around them. With the ring pinned away from its
metastable point the operating point converges (after dynamic gmin stepping, about 800 Newton
iterations), the bias nodes start at their operating point, and the ring runs from the first
picosecond once the nodes are released at time zero. The operating point of the held ring draws
a different current from the running ring, so the first slot of a run settles for 0.5 ns before it
is measured. At tt, band 9, FINE 256 a run started this way read 3,957.8 MHz against 3,956.8 MHz
from the supply ramp (1 ps step in both, 0.02 %).

At ff_cold the operating point of the held ring did not converge (dynamic and true gmin stepping
and source stepping all failed, with and without nodesets for vtop, vr, vdump, vbp and vref from
tt). A run whose log reports that its operating point could not be simulated is therefore written
again with ``uic``: the ring starts from the same held state, every other node from zero, and the
first slot settles for 1.5 ns while the bias starts up.

The standby deck (``benches/dco_standby.sp``) still starts from zero with ``uic``, because with the
enables low the operating point would only restate what the transient is asked to show.
