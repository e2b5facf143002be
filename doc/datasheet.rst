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
LOCK, CAL_FAIL              out       status
=========================== ========= ==============================================

The registers and the logic's sequences (trim, band search, gain scaling, acquisition, lock,
standby and relock) are in ``doc/registers.rst``. In the loop bench's runs a co-simulation wrapper
forces the run's presets and the CONTROL register's manual bit onto the register block from time
zero, so the runs start from preset codes. The top-level SPICE subcircuit ``ishlock`` has the ports
VDD, VSS, REF, RST_N, PH[7:0], LOCK and CAL_FAIL.

Blocks
------

============== =============================================================================
Block          Circuit
============== =============================================================================
Ring DCO       Four differential current-starved stages, each a 128-fin inverter on either side
               and a 24-fin lvt cross-coupled pair, 40 nm long
Band caps      5-bit binary bank of ideal capacitors on each ring node, switched to ground
DAC            15 thermometer legs of 32 LSB and 5 binary legs, each an ideal resistor steered by
               a pMOS pair between the summing node and a dump node with its own holder
Replica bias   Degenerated replica of the starving device at 1:8, held by an amplifier at a
               reference from an always-on divider whose capacitors filter its noise above
               33 kHz; on in standby, with only the ring's starving gate switched and clamped
Phase path     Nine CML-to-CMOS buffers with a second differential stage, averaging network,
               three dummy inputs, tails biased whenever the DCO runs, PH_EN gating only the
               stage that drives PH through a synchroniser of the project's own flip-flops and
               a master and a slave latch in each buffer
Divider        TSPC ÷2/3 prescaler, static counter of seven cycles, retiming flip-flop
TDC            PFD of the project's own flip-flops with a delayed reset and a mutual exclusion
               element for SIGN, 7-stage gated ring whose headers and footers switch together,
               one 6-bit counter clocked by the Schmitt tap of s0 (429 transistors)
Logic          Decode, TDC gain trim, band search with DCO-gain measurement and gain scaling, PI
               filter, lock detection, standby with a clock gate, register block
Bit buffers    Every logic bit into an analog block through the project's own inverter pair
============== =============================================================================

No kit cell is left in the IP's netlists.

Every transistor has source and drain junctions, set per fin in the device symbols (and in the one
device a bench writes by hand): ASEJ = ADEJ = TFIN · LSD and PSEJ = PDEJ = 2 (TFIN + LSD), with TFIN
the model card's 6.5 nm and LSD 17 nm, half the 34 nm between two gates at the kit's 54 nm gate
pitch. Every diffusion is taken as shared, which is the smallest estimate. The kit's model cards
set no junction areas, and BSIM-CMG then gives no junction capacitance at all. Its default CJS of
5e-4 F/m² and CJSWS of 5e-10 F/m apply once the areas are given, and a sidewall of about 0.03 fF a
fin and junction dominates.

Every net carries 0.15 fF of wire, the phase outputs 2 fF and REF, DIV and each code bit 1 fF, all
scaled with the passives' corner. How every margin moves when the wire loads double is not reported
yet (``signoff/pending``). At doubled wire loads the IP failed at ss_hot in a whole-IP run of the
design before junction areas (commit ae1d9f7, BAND 4, FINE 192, N 16): LOCK rose at 372 ns and
stayed high while PH[7:0] never toggled, because the second flop of the PH_EN synchroniser brought
its output only to about 0.46 VDD at the 4 GHz divider clock, and the lock point fell on the span
above the TDC's sign change where its count stays at its least value, so the locked DIV−REF skew
walked by 77 ps over 40 cycles. The present phase path drives the enable through a bit buffer and a
master latch in each buffer, and with every wire load doubled the DCO and its phase path run their
phases at ss_hot (phase gate bench, first pulse 0.989 of a steady pulse, commit 00f43a8, outside the
sign-off). The whole IP has not been run at doubled wire loads since, so whether its lock point
still falls on that span is not known.

Figures
-------

Every row of the specification and of the project's own configuration, at every corner, is in
``doc/results.rst``, which ``doc/results.py`` writes from the report of a sign-off run, and the
README carries the same table. The tables below add the figures behind those rows. The same command
writes each of them from the figures that the benches printed in that one run, and each names the
run's commit and verdict and says whether its figures come from schematic transistors or from the
model fitted to them. None comes from a layout. A range is the least and greatest of the values
printed at that corner, over each N and loop gain where the bench runs several. A figure that the
bench did not print shows no value, and a corner whose bench has no log shows not run.

Blocks bench, with the model fitted to it:

.. blocks table: written by doc/results.py

Written by ``doc/results.py`` from the logs of the ``blocks`` bench in the sign-off run of commit
a10d5c9 (verdict OPEN). The figures come from schematic transistors, and those marked (model) from
the model fitted to them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_hot
     - ff_cold
     - Specification
   * - Lowest DCO frequency
     - GHz
     - 2.272
     - 1.746
     - 2.987
     - at most 3.5
   * - Highest DCO frequency
     - GHz
     - 5.838
     - 4.842
     - 6.875
     - at least 4.25
   * - Least overlap of adjacent bands
     - %
     - 13.76
     - 10.96
     - 15.33
     - at least 2
   * - FINE range left after the nearest band
     - %
     - 7.855
     - 5.426
     - 9.523
     -
   * - TDC LSB, trim run
     - ps
     - 11.96
     - 16.91
     - 8.869
     -
   * - N_ref, trim run
     -
     - 334.5
     - 236.5
     - 451
     -
   * - Wake from standby to a steady ring
     - ns
     - 1.773
     - 2.188
     - 1.856
     -
   * - Kick on the starving gate at wake
     - mV
     - 54
     - 60.13
     - 48.43
     -
   * - Standby power before the wake
     - µW
     - 144.1
     - 109.3
     - 192.2
     -
   * - Divider periods miscounted, RATIO 14 to 17
     -
     - 0
     - 0
     - 0
     - 0 (own row)
   * - Phase margin over N and ±25 % gain (model)
     - °
     - 55.9 to 59.42
     - 56.25 to 59.42
     - 56.52 to 59.4
     - at least 50
   * - Bandwidth over N and ±25 % gain (model)
     - MHz
     - 10.52 to 24.22
     - 10.04 to 23.28
     - 10.86 to 22.54
     - 10 to 25
   * - Cold lock, worst of 8 seeds (model)
     - µs
     - 0.996
     - 0.964
     - 0.924
     - at most 3
   * - Relock after a 1 % drift over N and ±25 % gain, worst of 200 trials each (model)
     - ns
     - 172 to 204
     - 168 to 196
     - 172 to 200
     - at most 250
   * - Band-search margin left in FINE (model)
     - %
     - 4.348
     - 1.715
     - 5.328
     -
   * - Integrated jitter over N and ±25 % gain (model)
     - ps
     - 3.29 to 3.862
     - 4.055 to 4.755
     - 2.994 to 3.504
     - at most 5

.. end of blocks table

The DCO figures come from both ends of every band and the middle of the bands that the four ratios
use. The margins and bandwidths are taken at the loop gain that the band search's DCO-gain
measurement leaves (``doc/notes/model-gain-scaling.rst``), nominal and ±25 % about it. The relock
case starts from the band's target at the bottom of a step with the DAC's gain 20 % low, a random
restart offset and the logic's own boost and preload registers, after the wake wait of 10
reference cycles, which covers the wake-up run at every corner.

Jitter is a model estimate from simulated sensitivities and device noise: the ring's impulse
sensitivity from 20 charge kicks of 0.5 fC in one transient, the device noise from ``.noise`` at
the cycle's bias points on the Sparse solver, the DAC's and replica bias's current noise, TDC
quantisation with first-order shaping and the gated ring's own noise, and the reference as a
crystal source at -130 dBc/Hz at 10 kHz with a -150 dBc/Hz floor, each through the closed loop and
integrated from 10 kHz to 100 MHz (``doc/notes/noise-method.rst``). By source, over each N and
loop gain, against their budgets:

.. jitter table: written by doc/results.py

Written by ``doc/results.py`` from the logs of the ``blocks`` bench in the sign-off run of commit
a10d5c9 (verdict OPEN). The figures come from the model, as an estimate from simulated sensitivities
and device noise.

.. list-table::
   :header-rows: 1

   * - Source
     - Unit
     - tt
     - ss_hot
     - ff_cold
     - Budget
   * - Ring devices, high-passed by the loop
     - ps rms
     - 1.373 to 1.682
     - 1.796 to 2.22
     - 1.242 to 1.487
     - 3.0
   * - TDC quantisation and gated ring
     - ps rms
     - 0.5314 to 1.026
     - 0.7196 to 1.409
     - 0.4058 to 0.7222
     - 1.5
   * - DAC and replica bias current, DAC quantisation
     - ps rms
     - 2.803 to 3.434
     - 3.348 to 4.142
     - 2.622 to 3.144
     - 1.0
   * - Reference
     - ps rms
     - 0.1185 to 0.1646
     - 0.1163 to 0.162
     - 0.1201 to 0.1599
     - 1.0
   * - Total
     - ps rms
     - 3.29 to 3.862
     - 4.055 to 4.755
     - 2.994 to 3.504
     - 3.7 (limit 5)

.. end of jitter table

The replica bias's white current noise, mirrored into the ring by the starving device, is most of
the total. The second attempt filtered the bias's reference and doubled its amplifier's input pair
(``doc/notes/jitter-second-attempt.rst`` gives its runs before and after), and the replica runs at
1:8 of the starving device, because its branch's noise reaches the ring at that ratio
(``doc/notes/dco-junction-areas.rst``). ``doc/phase_noise.png`` plots the phase noise by source at
each corner for the worst N and loop gain (model estimate, written by ``benches/noise_plot.py`` from
the blocks bench's noise runs of the sign-off run of commit a10d5c9). ``doc/tuning_curves.png`` and
``doc/lock_transient.png`` come from the same run at tt, through ``python3 -m benches.plots``.

TDC bench:

.. tdc table: written by doc/results.py

Written by ``doc/results.py`` from the logs of the ``tdc`` bench in the sign-off run of commit
a10d5c9 (verdict OPEN). The figures come from schematic transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_hot
     - ff_cold
     - Specification
   * - Dead zone, longest window read as 0 stages
     - ps
     - 0
     - 0
     - 0
     -
   * - TDC sweep, departure from a unit step
     - LSB
     - 0
     - 0
     - 1
     - at most 1 (own row)
   * - TDC shaping, 33 windows
     - stages
     - 0.6442
     - 0.543
     - 0.5805
     - at most 1 (own row)
   * - TDC window after a parked node
     - LSB
     - 1.118
     - 0.7367
     - 27.38
     - at most 1 (own row)
   * - Tap hysteresis less gating kick
     - mV
     - 214.2
     - 201.7
     - 233.7
     - above 0 (own row)

.. end of tdc table

The park run places its parked levels across the counted tap's threshold measured at each corner
and on both sides of the counted edge, and it fails unless the first windows of its pairs read
different counts (``doc/notes/tdc-parked-levels.rst``). The known window then reads one stage more
after an uncounted first window than after a counted one, which misses the row at tt. At ff_cold
one first window parks the counted node just under the tap's threshold, the tap switches about
2 ns later, and the logic's sample finds the counter still rippling. The row is listed in
``signoff/pending``.

SIGN comes from a mutual exclusion element on UP and DN, so single windows read DIV first down to
a DIV−REF of −7.9 ps and REF first from +0.1 ps at every corner (``doc/notes/tdc-sign-arbiter.rst``).
The reading at zero is not subtracted, so the signed transfer jumps there by twice the TDC's
offset. The TDC bench sweeps REF-first windows only, so no row judges the sign through zero.

Loop bench:

.. loop table: written by doc/results.py

Written by ``doc/results.py`` from the logs of the ``loop`` bench in the sign-off run of commit
a10d5c9 (verdict OPEN). The figures come from the settling run, with a transistor TDC and reference
path and a behavioural DCO and divider, and from the whole IP on schematic transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_hot
     - ff_cold
     - Specification
   * - Band in use
     -
     - 11
     - 4
     - 21
     -
   * - FINE preset
     -
     - 351
     - 368
     - 290
     -
   * - TDC reading less pin skew, mean over windows
     - ps
     - 39.76
     - 57.3
     - 29.06
     -
   * - Lock error, last 16 of 44 cycles
     - ps
     - 10.55
     - 10
     - 6.474
     - at most 20
   * - Placed windows against the held skew, held and step runs
     - ps
     - 3.831
     - 1.722
     - 3.498
     - at most 5
   * - Locked skew's largest departure before a step or the end
     - ps
     - 8.685 to 17.49
     - 6.799 to 14.61
     - 5.553
     -
   * - Model against the settling run, 40 cycles
     - %
     - 5.078
     - 14.23
     - 4.451
     - at most 20
   * - DCO cycles per reference period and cumulatively off N
     -
     - 0
     - 0
     - 0
     - 0
   * - Corrections of the wrong sign, 7 after a step
     -
     - 0
     - 0
     - 0
     - 0
   * - Reference spur at F_REF alone (its harmonics not measured), PH0 over the locked cycles
     - dBc
     - below -57.11
     - below -51.72
     - below -53.5
     - at most -35
   * - Resolution of the spur's spectrum
     - dB
     - -57.11
     - -51.72
     - -53.5
     -
   * - Analog power in lock
     - mW
     - 2.342
     - 1.79
     - 3.101
     - 30 with the logic
   * - DCO shift with the phases held
     - %
     - 0.09609
     - -0.01156
     - -0.04865
     - -0.2 to 0.2

.. end of loop table

The lock error and the model's agreement come from the settling run (transistor TDC and reference
path, co-simulated logic, behavioural DCO and divider fitted to the band in use). The logic holds
its target in the TDC's own units, and every window reads longer than its pin skew by the TDC's
offset, so the lock error is taken from the skew the logic holds, and the model runs with the same
offset (``doc/notes/loop-settling-cost.rst``).

The count, the signs, the spur and the power come from the whole IP on transistors at every corner,
with its 32 lane inputs, started awake and in lock (``doc/notes/loop-transistor-cycles.rst``). An
alignment run places REF at the skew the logic holds, read from the TDC's own outputs, and a run
fails when the windows it places lie more than 5 ps from it. Three runs then start side by side
from the same locked start: one held in lock, one with DIV stepped 60 ps late and one 60 ps early.
Each counts the DCO's cycles in every buffered REF period and cumulatively. The spur is taken from
eight locked periods of the held run from 2 ns after PH_EN, with the phase trend removed and the rest averaged over
the periods, and is printed with its resolution. The figure is the sideband at F_REF alone, and the
sidebands at 2 F_REF and above are not measured. A figure under its resolution is given as below
that resolution. The deck's supply reaches the IP through the
package below, so the blocks' currents couple through the rail. The logic's power is not counted,
so the active-power row is open.

=================== ========= ===============================================
Package element     Value     Deck parameter (``benches/loop_cycles.sp``)
=================== ========= ===============================================
Series resistance   0.1 Ω     rpackage
Series inductance   1 nH      lpackage
On-chip decoupling  100 pF    cdecouple
=================== ========= ===============================================

Phase gate, mismatch and logic benches:

.. other table: written by doc/results.py

Written by ``doc/results.py`` from the logs of the ``phase_gate``, ``mismatch``, ``noise`` and
``logic`` benches in the sign-off run of commit a10d5c9 (verdict OPEN). The figures come from
schematic transistors, the noise bench's jitter from the model with its noise runs, and the logic
bench's from the RTL in Icarus.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_hot
     - ff_cold
     - Specification
   * - Phase gate, DCO shift with the phases held
     - %
     - 0
     - -0
     - 0.0001
     - -0.2 to 0.2
   * - Phase gate, narrowest first pulse
     - of steady
     - 0.9998
     - 0.999
     - 0.9913
     - at least 0.9
   * - Phase gate, narrowest last pulse
     - of steady
     - 1
     - 1.001
     - 1
     - at least 0.9
   * - Phase spacing error, 40 seeds
     - ps
     - 11.91
     - not run
     - not run
     - at most 2.5
   * - Noise bench, jitter at a recorded blocks run's loop figures (model)
     - ps
     - 3.327 to 3.911
     - 4.055 to 4.757
     - 2.996 to 3.506
     - at most 5 (own row)
   * - Logic bench, failed checks
     -
     - 0
     - not run
     - not run
     - 0
   * - Logic bench, cases
     -
     - 45
     - not run
     - not run
     -
   * - Logic bench, outputs unknown after reset
     -
     - 0
     - not run
     - not run
     - 0

.. end of other table

Two results come from runs outside the sign-off:

=============================================== =========================================================
Figure                                          Value and run
=============================================== =========================================================
Seeded range, five seeds (``make dco-seeded``)  lowest top 4.60 GHz at ss_hot, highest bottom 3.17 GHz
                                                at ff_cold (commit da1fdb2), so 3.5 to 4.25 GHz stays
                                                covered for these seeds; five seeds reach about 1.3
                                                sigma, and the bias devices' 3 sigma shift of 23.5 %
                                                leaves both ends short
Logic synthesis (Yosys, generic cells)          9,006 cells, 530 flip-flops, one latch (the clock gate)
=============================================== =========================================================

Rows of the specification that are not met, and parts not built yet, are listed with their reasons
in ``signoff/pending``.

Loop design
-----------

The open loop is L(s) = K_TDC · C(s) · K_DCO / (N s) · e^(−1.5 sT) with C(s) = Kp + Ki/s, mapped to z
by backward difference. The register defaults are Kp = 2^-1 + 2^-3 and Ki = 2^-5, the gains at the
design point, which the model reads from the register block. After the band search the logic reads
N·T_DCO − T_REF at FINE 128 and 384, and the difference D measures K_TDC · K_DCO / N in one number.
The PI filter then acts on the error times GAIN_SCALE = 64 · GAIN_TARGET / D (unity 64), so the loop
gain stays at its design point whatever the corner, the band and the bias devices' offsets. The
integrator drops a step toward a FINE rail while the output lies beyond it. The loop's effective
delay, with the DAC's hold, is 1.5 T.

Simulation cost
---------------

CPU minutes of one ngspice thread a run, as each bench prints them, against the budgets of the
plan:

.. cost table: written by doc/results.py

Written by ``doc/results.py`` from the logs of the ``blocks``, ``tdc``, ``loop``, ``phase_gate``,
``noise``, ``mismatch`` and ``logic`` benches in the sign-off run of commit a10d5c9 (verdict OPEN).
The figures come from each bench's own count of the CPU minutes of its ngspice runs, one thread
each.

.. list-table::
   :header-rows: 1

   * - Bench
     - Unit
     - tt
     - ss_hot
     - ff_cold
     - Budget
   * - blocks, whole bench with wake-up and noise
     - CPU min
     - 14.84
     - 12.71
     - 18.12
     - 20
   * - blocks: divider count runs
     - CPU min
     - 3.307
     - 3.895
     - 3.141
     -
   * - TDC
     - CPU min
     - 6
     - 6.93
     - 5.19
     - 6
   * - loop: settling run
     - CPU min
     - 4.52
     - 4.152
     - 4.933
     - 10
   * - loop: transistor cycles with start
     - CPU min
     - 24.67
     - 23.04
     - 27.99
     - 25
   * - loop, whole bench
     - CPU min
     - 30.32
     - 28.04
     - 35.8
     - 40
   * - phase gate
     - CPU min
     - 2.682
     - 1.777
     - 2.702
     -
   * - noise bench
     - CPU min
     - 1.078
     - 0.8355
     - 1.265
     -
   * - mismatch, 40 seeds
     - CPU min
     - 13.48
     - not run
     - not run
     - 40
   * - logic bench and reset test
     - CPU min
     - 0.059
     - not run
     - not run
     - 2

.. end of cost table

Each long run of the loop bench reports its own ngspice's CPU. The loop bench starts its held run
and its two step runs from a recorded start (``tests/cases/loop_start_CORNER.json``, from an earlier
loop run), side by side with its settling run, and reads the held run as its alignment run; only a
run that starts more than 5 ps from the held skew sends it through the alignment runs and a second
set of locked runs. Its wall time is then about that of the band runs and one step run. The
``.ci/run`` of commit a10d5c9 in a fresh clone with an empty HOME took 33 minutes alone on the
machine (27 minutes of benches, 5.1 of planted faults), under the 45 minutes that CI may take, and
over the 30 that it aims at. signoff runs up to one bench a core at once, and every bench but the
loop bench lowers its own priority, so the loop benches' runs take the cores first. In that run the
loop benches ended at 12.2, 12.8 and 14.7 minutes at ss_hot, tt and ff_cold, the mismatch bench at
22 and the blocks benches at 24 to 27 minutes, every corner kept its recorded start, and the
benches' CPU came to about 180 minutes. The transistor cycles at ff_cold (28.0 CPU-minutes) and the
TDC bench at ss_hot (6.9) are over their budgets. The run of b55728a, before the junction areas,
took 26 minutes and about 150 CPU-minutes. Under load a bench counts more CPU for the same runs, about 30 % more with a
run on every core and 27 % more again with two runs a core (``doc/speed.rst``, section "Sharing the
cores"). ``doc/notes/loop-transistor-cycles.rst``,
``doc/notes/loop-settling-cost.rst`` and ``doc/notes/tdc-cost.rst`` give the costs before and after
each change.
