ishlock datasheet
=================

ishlock makes eight phases of a 3.5 to 4.25 GHz clock for four receive lanes from a 250 MHz
reference, on ASAP7 at 0.7 V ±5 % from -20 to 105 °C. It is an integer-N digitally compensated PLL.
A gated ring-oscillator TDC measures the time from each REF edge to the divided clock, with
first-order noise shaping, and a transistor-level counter of its own ring's cycles extends its range
to one reference period. The logic scales the count to units of T/1024, subtracts a target offset
and runs a type-II proportional-integral filter at the reference rate. The filter drives a 9-bit
current-steering DAC that starves a four-stage differential ring, and a 5-bit bank of capacitors on
the ring's nodes selects one of 32 coarse bands. Eight CML-to-CMOS buffers joined by a resistive
averaging network deliver the phases, each loaded with four lane inputs.

Ports
-----

=========================== ========= ==============================================
Port                        Direction Description
=========================== ========= ==============================================
VDD, VSS                    supply    0.7 V ±5 %
REF                         in        250 MHz reference, CMOS levels
PH[7:0]                     out       phases, PH[k] lags PH[0] by k·45°
RST_N                       in        asynchronous reset, synchronised inside
STANDBY                     in        standby request, synchronised inside
REG_ADDR[3:0], REG_WDATA,   in        register port, synchronous to REF
REG_WRITE
REG_RDATA[15:0]             out       register read data
LOCK, CAL_FAIL              out       status (low in this first cut)
=========================== ========= ==============================================

The logic takes STANDBY and the register port, and in the loop's runs a co-simulation wrapper
forces the run's presets onto the register block from time zero. The top-level SPICE subcircuit
``ishlock`` has the ports VDD, VSS, REF, RST_N, PH[7:0], LOCK and CAL_FAIL.

Blocks
------

============== =============================================================================
Block          Circuit
============== =============================================================================
Ring DCO       Four differential current-starved stages with a cross-coupled pair each
Band caps      5-bit binary bank of ideal capacitors on each ring node, switched to ground
DAC            15 thermometer legs of 32 LSB and 5 binary legs, each an ideal resistor steered by
               a pMOS pair between the summing node and a dump node with its own holder
Replica bias   Degenerated replica of the starving device, held at a fixed reference by an
               amplifier
Phase path     Nine CML-to-CMOS buffers with a second differential stage, averaging network,
               three dummy inputs, enable synchroniser of the project's own flip-flops
Divider        TSPC ÷2/3 prescaler, static counter of seven cycles, retiming flip-flop
TDC            PFD of the project's own flip-flops with a delayed reset, 7-stage gated ring with
               complementary gating, one 6-bit counter clocked by the Schmitt tap of s0
Logic          Decode and differencing, PI filter, FINE and BAND registers, sequencer, presets
Bit buffers    Every logic bit into an analog block through the project's own inverter pair
============== =============================================================================

No kit cell is left in the IP's netlists.

Figures
-------

Every figure below comes from schematic transistors or from the model fitted to them; none comes
from a layout. Each names the run that made it. Figures of the sign-off's own runs are in
``build/signoff/ishlock/report.json`` after ``signoff run``.

Blocks bench, TDC bench and mismatch bench of the sign-off run of this revision (``.ci/run`` in a
fresh clone), and the model fitted to the blocks bench at each corner:

=============================================== ============ ============ ============ =====================
Figure                                          tt           ss_hot       ff_cold      Specification
=============================================== ============ ============ ============ =====================
Lowest DCO frequency (GHz)                      2.29         1.76         2.99         at most 3.5
Highest DCO frequency (GHz)                     6.15         5.18         7.10         at least 4.25
Least overlap of adjacent bands                 12.4 %       9.6 %        13.9 %       at least 2 %
FINE range left after the nearest band          7.3 %        5.4 %        8.7 %
TDC LSB                                         10.1 ps      14.2 ps      7.6 ps
N_ref                                           397          282          528
TDC sweep, departure from a unit step (LSB)     1            1            1            at most 1 (own row)
TDC shaping, 33 windows (stages)                0.86         443.6        1.05         at most 1 (own row)
TDC window after a parked node (LSB)            1.42         3.07         1.08         at most 1 (own row)
Tap hysteresis less gating kick (mV)            237          210          255          above 0 (own row)
Phase margin, least over N and ±25 % gain       55.3°        57.2°        53.7°        at least 50°
Bandwidth over N and ±25 % gain (MHz)           11.8 to 25.9 9.7 to 20.7  13.7 to 29.9 10 to 25
Cold lock, worst of 8 seeds                     0.52 µs      0.60 µs      0.55 µs      at most 3 µs
Relock after a 1 % drift, worst of 200 trials   172 ns       none         168 ns       at most 250 ns
Band-search margin left in FINE                 3.5 %        1.9 %        5.1 %
=============================================== ============ ============ ============ =====================

The DCO figures come from schematic transistors (both ends of every band, and the middle of the
bands that the four ratios use), the TDC figures from schematic transistors, and the rest from the
model fitted to them. At ss_hot the model's relock case leaves FINE at its rail and never reaches
20 ps. The phase spacing over 40 seeds at tt is given with the loop's figures below.

The loop bench (``make loop`` at each corner on the final netlists) gives:

=============================================== ============ ============ ============ =====================
Figure                                          tt           ss_hot       ff_cold      Specification
=============================================== ============ ============ ============ =====================
Band in use, FINE preset                        11, 272      5, 305       21, 275
Lock error, last 16 of 44 cycles                7.4 ps       23.3 ps      2.8 ps       at most 20 ps
Model against the settling run, 40 cycles       35.8 %       70.7 %       15.3 %       at most 20 %
FINE of the transistor run after tuning         233          257          not run
DCO cycles per reference period off N           0            0            not run      0
Corrections of the wrong sign, 7 after a step   0            0            not run      0
Reference spur, PH0 over the locked cycles      -53.3 dBc    -45.4 dBc    not run      at most -35 dBc
Analog power in lock                            2.22 mW      1.69 mW      not run      30 mW with the logic
=============================================== ============ ============ ============ =====================

The lock error and the model's agreement come from the settling run (transistor TDC and reference
path, co-simulated logic, behavioural DCO and divider fitted to the band in use). The count, the
signs, the spur and the power come from the whole IP on transistors, with its 32 lane inputs,
started in lock: the ring is first run at the model's FINE and, being about 1.5 % fast at every
corner, retuned by the band's slope before the long run. The mismatch bench's 40 seeds at tt,
each tuned to 3.5 GHz, give a spacing error of 9.68 ps (spacing sigmas 2.4 to 3.0 ps) against
2.5 ps. The logic's power is not counted, so the active-power row is open. At ff_cold the whole IP
stalls at the default charge tolerance and converges only at 1e-16, about 80 CPU-minutes for its
transistor cycles, so the sign-off runs them at tt and ss_hot only; a run at ff_cold outside the
sign-off was started and not finished in this revision.

Rows of the specification that are not met, and parts not built yet, are listed with their reasons
in ``signoff/pending``.

Loop design
-----------

The open loop is L(s) = K_TDC · C(s) · K_DCO / (N s) · e^(−1.5 sT) with C(s) = Kp + Ki/s, mapped to z
by backward difference. The register defaults are Kp = 2^-1 + 2^-3 and Ki = 2^-5, the gains at the
design point, which the model reads from the register block. The integrator drops a step toward a
FINE rail while the output lies beyond it. The loop's effective delay, with the DAC's hold, is 1.5 T.

Simulation cost
---------------

CPU minutes of one ngspice thread a run, as each bench prints them, against the budgets of the
plan:

=================================== ========== ========== ========== ==========
Bench                               tt         ss_hot     ff_cold    Budget
=================================== ========== ========== ========== ==========
blocks                              21.1       15.4       32.7       20
TDC                                 11.6       12.0       11.6       (in blocks)
loop: settling run                  14.6       15.0       11.3       10
loop: transistor cycles with start  26.5       26.0       not run    25
loop, whole bench                   32.2       29.9       not run    40
mismatch (40 seeds)                 25.0                             40
=================================== ========== ========== ========== ==========

The loop bench runs its two long runs side by side, so its wall time is about that of the
transistor cycles plus the probe. The sign-off run of this revision in a fresh clone took 42
minutes for its benches and about 46 minutes in all, while three more loop runs shared the
machine; its loop bench stopped on a fault since mended (the spur window), so it is not the
revision's final CI time. ``doc/notes/loop-settling-cost.rst`` gives the costs of the first loop.
