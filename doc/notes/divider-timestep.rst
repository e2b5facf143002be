Timestep stall in the clock driver at ff_cold
=============================================

The first ff_cold bench stopped in its count run at 3 GHz with N = 14 (``count_n14_3000mhz``):
"timestep too small" at 2.39 ns, with the trouble at the internal drain node of the first kit
inverter of the clock driver. That run used the Sparse solver and a largest step of 6.7 ps, a fiftieth
of the clk period. The stall depends on the step sequence. With Sparse the same deck ran through at
5 ps or 1 ps and failed at the same instant at 6.7 ps whatever the truncation tolerance, and with KLU
it ran through at 6.7 ps. The decks now run on KLU, count runs take at most 5 ps, and a run that still
stalls is run once more at 1 ps. The step each run used is kept in its result.
