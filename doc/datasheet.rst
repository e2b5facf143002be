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

The first cut brings STANDBY and the register port into the logic, where a co-simulation wrapper
writes the run's presets. The top-level SPICE subcircuit ``ishlock`` has the ports VDD, VSS, REF,
RST_N, PH[7:0], LOCK and CAL_FAIL.

Blocks
------

============== =============================================================================
Block          First cut
============== =============================================================================
Ring DCO       Four differential current-starved stages with a cross-coupled pair each
Band caps      5-bit binary bank of ideal capacitors on each ring node, switched to ground
DAC            15 thermometer legs of 32 LSB and 5 binary legs, weights set by ideal resistors
Replica bias   Replica of the starving device held at the ring's supply by an amplifier
Phase path     Nine CML-to-CMOS buffers, averaging network, three dummy inputs
Divider        TSPC ÷2/3 prescaler, static counter of seven cycles, retiming flip-flop
TDC            PFD of two kit flip-flops with a delayed reset, 7-stage gated ring, two 6-bit
               counters half a ring cycle apart
Logic          Decode and differencing, PI filter, FINE and BAND registers, presets
============== =============================================================================

Figures at the typical corner
-----------------------------

Every figure below comes from schematic transistors or from the model fitted to them; none comes
from a layout. Each names the run that made it.

=============================================== ===================== ==========================================
Figure                                          Value                 Source and run
=============================================== ===================== ==========================================
DCO range over 32 bands and FINE                2.19 to 5.87 GHz      transistors, DCO tuning runs at tt
Least overlap of adjacent bands                 12.4 %                transistors, DCO tuning runs at tt
Largest band step                               4.0 %                 transistors, DCO tuning runs at tt
FINE range left after the nearest band          8.4 %                 transistors, DCO tuning runs at tt
K_DCO in band 9 at mid-scale                    1.39 MHz per LSB      transistors, DCO tuning runs at tt
TDC LSB                                         11.3 ps               transistors, TDC trim run at tt
N_ref, stage transitions in one REF period      354                   transistors, TDC trim run at tt
Window end swept across the counted edge        monotonic within 1    transistors, TDC sweep at tt
Noise shaping, 6 windows of 92 ps               1.47 LSB (limit 1)    transistors, TDC shaping run at tt
TDC power with a 100 ps window each cycle       88 µW                 transistors, TDC power run at tt
Divider counts, N = 14 to 17, 3 to 6.5 GHz     12 of 12 exact        transistors, divider bench at tt
Divider top frequency, N = 17                   above 12.6 GHz        transistors, divider bench at tt
                                                (8.75 at ss_hot)      and at ss_hot
Divider power at 4 GHz, N = 16                  14.8 µW               transistors, divider bench at tt
Spacing error of the eight phases, 40 seeds     7.25 ps (limit 2.5)   transistors, mismatch bench at tt
Phase path power at 4 GHz, 32 lane inputs       0.79 mW               transistors, phase-path run at tt
Phase margin, least over ±25 % gain             58.8°                 model fitted to the tt runs
Bandwidth, nominal and over ±25 % gain          14.8 (10.2 to 20.8)   model fitted to the tt runs
                                                MHz
Cold lock, worst of 8 seeds                     0.50 µs               model fitted to the tt runs
Relock after a 1 % drift, worst of 200 trials   196 ns                model fitted to the tt runs
FINE left in the band-search case               3.8 %                 model, target at the bottom of a band
                                                                      step, DAC gain 20 % low, 1 % drift
=============================================== ===================== ==========================================

At the other corners the DCO ran on a subset of bands (bands 0, 1 and 31 and those nearest each
output frequency): 1.73 to 5.17 GHz at ss_hot and 2.75 to 6.52 GHz at ff_cold, so 3.5 to 4.25 GHz is
covered at all three corners, with the largest band step 4.4 % at ss_hot. These runs are
incomplete and are not the blocks bench's figures. The DAC mismatch run covered 2 of its 40 seeds,
with the worst carry step 0.81 LSB, monotonic at every carry.

Rows of the specification that are not met, and parts not built yet, are listed with their reasons
in ``signoff/pending``. The whole loop has not yet reached lock in simulation: the settling run of
the two-run form (transistor TDC, co-simulated logic, behavioural oscillator and divider) takes
about four CPU-minutes a reference cycle, as ``doc/notes/loop-settling-cost.rst`` explains, and the
loop bench stops at its time limit before the 75 cycles it needs.

Loop design
-----------

The open loop is L(s) = K_TDC · C(s) · K_DCO / (N s) · e^(−1.5 sT) with C(s) = Kp + Ki/s, mapped to z
by backward difference. The register defaults are Kp = 2^-1 + 2^-4 and Ki = 2^-6 + 2^-7, chosen by the
model from the DCO runs at tt (K_DCO 1.39 MHz per LSB in band 9) for a crossover of 8.1 MHz with the
zero at 1.7 MHz. The integrator drops a step toward a FINE rail while the output lies beyond it.
The loop's effective delay, with the DAC's hold, is 1.5 T.

Simulation cost
---------------

=================================================== ============================================
Run                                                 Cost measured here
=================================================== ============================================
Ring with phase path and 32 lane inputs, 417 devices 22 ms a step, 254 steps a DCO period
DCO tuning run, one band and code                   about 2 minutes (3.5 ns at 1 ps)
TDC, one reference cycle at 1 ps                    about 4 CPU-minutes
Settling run at tt, 22 reference cycles            75 minutes, beside six other simulations
Loop bench at tt in CI                              stopped at its 40-minute limit
.ci/run in a fresh clone, empty HOME                3,315 s (55 minutes), set by the 55-minute
                                                    limits of the blocks and mismatch benches
=================================================== ============================================

The blocks bench needs about 96 DCO runs of 30 to 60 s and the TDC's trim, about an hour of CPU a
corner, and the mismatch bench 40 seeds of the DCO with its phase path. In the CI run above, which
shared the machine with other simulations, all three benches stopped at their limits, so every row
of the specification is open in that run and listed in ``signoff/pending``.
