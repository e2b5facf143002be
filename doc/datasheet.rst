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

RESULTS_TABLE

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

COST_TABLE
