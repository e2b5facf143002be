ishlock logic registers and sequences
=====================================

The logic runs at the reference rate. It trims the TDC's gain, searches the DCO band, measures the
DCO's gain in that band, runs the PI loop, detects lock and its loss, and parks the IP in standby
with its codes held. The register port is synchronous to REF. A write takes effect on the rising
edge where REG_WRITE is high, and REG_RDATA follows REG_ADDR without a clock.

The register block, the STANDBY and RST_N synchronisers and the wake logic run on REF at all
times. Every other flip-flop runs on a gated clock, which a latch-based clock gate stops once the
sequencer has parked the analog enables in standby.

Modules
-------

================== ==============================================================
Module             Function
================== ==============================================================
ishlock_logic      Top level, error scaling by GAIN_SCALE, preload step
reset_sync         RST_N synchroniser, asynchronous assertion
reg_block          Register port, RATIO pending flag (ungated)
standby_ctrl       STANDBY synchroniser, clock enable, CODES_VALID (ungated)
clock_gate         Latch-based clock gate
sequencer          States, enables, restarts, strobes, failures
tdc_trim           Trim windows, N_ref and its window check
gain_divider       TDC gain floor(2^20 / N_ref), four quotient bits a cycle
tdc_decode         Sampling, ring phase, cumulative position, scaled reading
band_search        Binary and nearest-band steps, DCO gain sums
gain_scale         GAIN_SCALE and the preload factor
restoring_divider  Sequential division, four quotient bits a cycle
pi_filter          Integrator, proportional path, raised gains, preload
codes              BAND and FINE registers, FINE thermometer and binary map
lock_detect        LOCK and loss of lock
================== ==============================================================

Registers
---------

======= =========== ====== ================================================== ================================
Address Name        Access Fields                                             Reset
======= =========== ====== ================================================== ================================
0       BAND        rw     [4:0] band preset                                  16
1       FINE        rw     [8:0] FINE preset                                  256
2       RATIO       rw     [1:0] divide ratio, N = 14 + RATIO                 2
3       NREF        rw     [9:0] stage transitions in one REF period (manual) 330
4       TARGET      rw     [9:0] phase target in units of T/1024              24
5       GAINS       rw     [3:0] a, [7:4] b, [11:8] c, [15:12] d              0x0531
6       RELEASE     rw     [3:0] cycles from DCO_EN to DIV_RUN (manual)       4
7       CONTROL     rw     [0] manual                                         0
8       STATUS      ro     see below
9       CODES       ro     [8:0] FINE, [13:9] BAND
10      GAIN        ro     [15:0] TDC gain in use, floor(2^20 / N_ref)
11      BOOST       rw     [7:0] updates of raised gains after a standby exit 40
12      WAITS       rw     [7:0] bias wait, [15:8] wake wait, in REF cycles   BIAS_WAIT_RESET, WAKE_WAIT_RESET
13      GAIN_TARGET rw     [9:0] DCO gain D that gives unity GAIN_SCALE       GAIN_TARGET_RESET
14      MEASURED    ro     [7:0] GAIN_SCALE, unity 64                         64
15      (unused)           a write is ignored and a read gives 0
======= =========== ====== ================================================== ================================

=========== ===================================================================
STATUS bit  Meaning
=========== ===================================================================
0           LOCK
1           CAL_FAIL
2           running (the PI loop updates FINE)
3           TDC gain valid
4           CODES_VALID
5           RATIO write pending
6           STANDBY after its synchroniser
11:8        sequencer state (table below)
=========== ===================================================================

A write keeps only the bits of its field. A write of a value out of range is ignored and the
register keeps its value: RELEASE below 2, BOOST of 0 and GAIN_TARGET of 0. RATIO, being two bits
wide, has no value out of range. A write to RATIO with a value other than the one it holds sets the
pending flag, and the sequencer takes the new ratio at the next safe point (below). The RATIO
output to the divider changes only there, so a read of address 2 can differ from the ratio in use
while the flag is set.

Kp = 2^-a + 2^-b and Ki = 2^-c + 2^-d, and a shift field of 0 removes its term. The reset gains give
Kp = 0.625 and Ki = 0.03125 code per unit of phase error. The reset values of GAINS, BOOST, WAITS
and GAIN_TARGET are localparams of the register block, which the model reads. The two waits and
GAIN_TARGET follow the model's wake and gain figures, so the table names them rather than giving
their values.

=========== =========== =================================================================
State code  Name        Activity
=========== =========== =================================================================
0           IDLE        reset or standby, analog enables parked
1           START       TDC reset and divider release before acquisition or a manual run
2           ARM         PFD armed on the falling edge after the release
3           BASELINE    first reading, kept as the baseline
4           RUN         PI loop, lock detection
5           BIAS        bias wait (or the TDC reset before a repeated trim)
6           TRIM        TDC gain trim
7           SEARCH      band search and DCO gain measurement
8           SCALE       GAIN_SCALE division
9           WAKE        wake wait after a standby exit with valid codes
10          PRELOAD     discarded difference and drift measurement
11          FAIL        CAL_FAIL, codes held
=========== =========== =================================================================

Data path
---------

The TDC outputs are sampled on REF's falling edge and used on the next rising edge. A reading is
the stage count of one window times the TDC gain, e = floor(stages * gain / 2^10), signed by SIGN,
so one reference period is 1024 units. A reading with BUSY high is more than half a period off and
gives 512. In a calibrated start it gives -512 when SIGN is low, because SIGN is DIV sampled by REF
and a window that DIV opened before the sample then reads early. A manual start keeps every busy
reading at +512.

The PI filter acts on (e - TARGET) * GAIN_SCALE >>> 6. GAIN_SCALE normalises K_TDC * K_DCO / N in
one number, so one GAIN_TARGET serves every N, and it scales Kp and Ki together. Raised gains shift
each term left: Kp x2 and Ki x2 during acquisition, Kp x2 and Ki x4 for BOOST updates after a
standby exit. The integrator holds 19 bits with 10 fractional bits, FINE = (I + P + 512) >>> 10
clamped to 0..511, and an integrator step toward a rail is dropped while the output lies beyond it.

Cold start
----------

The sequencer leaves IDLE on the first rising edge after reset and STANDBY are both released, with
CONTROL.manual low. BIAS_EN and DCO_EN rise together (BIAS_EN is already high after a standby
that followed a start), TDC_RESET is still high from reset or standby, BAND takes its preset and
FINE is 256. TDC_RESET falls after two cycles.

After the bias wait TDC_TRIM and TDC_EN rise, so the PFD's toggle opens a window of one full
reference period every other period. The first quiet sample is a baseline, and the next eight
windows are counted. N_ref is their mean, rounded, and the gain 2^20 / N_ref follows after
seven cycles. A window count outside NREF_MIN = 200 to NREF_MAX = 700, or no end of the eighth
window within 24 cycles, is a calibration failure. The gated ring gives 282 (ss_hot) to 528
(ff_cold) stages in one period, so the window leaves about 30 % on each side. A count that wraps
the 896 positions of the ring and counter reads 896 short and falls below NREF_MIN, for any ring up
to about twice as fast as at ff_cold.

Band search runs in restarts of seven cycles. A restart stops the divider and resets the gated
ring (cycle 0), loads the trial BAND and FINE (cycle 1), releases TDC_RESET (cycle 2) and raises
DIV_RUN on the REF edge of cycle 4. TDC_EN follows on that falling edge. The reading before the
first window is the baseline, and the next two readings are those of the first two DIV edges
against their REF edges. Their difference is N * T_DCO - T_REF, free of the divider's latency,
clamped to ±1024. When a reading is busy, the first busy one of the two gives +1024 with SIGN high
(REF opened the window, DIV late) and -1024 with SIGN low (DIV opened it before the sample), so a
reading out of range still gives the sign. The first restart waits at cycle 4 until the trimmed
gain is formed.

The restarts go as follows, all at FINE 256 unless stated:

#. Five binary steps from band 0, MSB first. A step keeps its bit when the difference is negative
   (the trial band is faster than the target), so the search ends on the band just faster than
   the target. Band 0 is the fastest.
#. Four restarts in that band and four in the next slower one. The band with the smaller sum of the
   magnitudes of N * T_DCO - T_REF is kept. Band 31 skips this step.
#. Four restarts at FINE 128 and four at FINE 384 in the chosen band. D4 is the sum at 128 less
   the sum at 384 (four times the DCO gain D over 256 codes, in TDC units).

D4 below GAIN_TARGET (D under a quarter of its design value, or of the wrong sign) is a
calibration failure. Otherwise GAIN_SCALE = round(256 * GAIN_TARGET / D4), clamped to 16..255, and
the preload factor F (below) are formed in eight cycles. Acquisition then starts from
FINE 256 with the TDC reset, DIV_RUN after RELEASE cycles, a baseline reading and Kp x2 and Ki x2.

Lock and loss of lock
---------------------

LOCK rises after 32 consecutive updates with e - TARGET within ±8 units, and CODES_VALID is
set with it. The gains then drop to normal. LOCK falls after 4 consecutive updates beyond 64
units, and in a calibrated start the loop returns to doubled gains until it locks again. CODES_VALID stays set through a
loss of lock. LOCK is low outside the RUN state.

Neighbouring band, restart and CAL_FAIL
---------------------------------------

While LOCK is low, FINE held at 0 or 511 for 64 consecutive updates moves to the neighbouring band
in the rail's direction (511 to the faster band, BAND - 1), clears CODES_VALID and starts a new
acquisition from FINE 256. Sixteen busy updates without an in-range update between them start a
new band search, and a search that returns the band in use is a failure. A failure is also a rail
held through the neighbouring band, a rail in band 0 or band 31 with no neighbour beyond it, a trim
out of its window or a D4 below GAIN_TARGET.

The first failure clears CODES_VALID and restarts calibration from the trim, after a two-cycle TDC
reset. A second failure before the next lock sets CAL_FAIL, holds BAND and FINE, keeps LOCK low and
stops the divider and the TDC. Only a reset or a standby cycle, which then exits to a cold start,
leaves that state. A lock clears the count of failures.

RATIO pending
-------------

A pending RATIO is taken at the safe point of each state:

* In standby it clears CODES_VALID, so the exit is a cold start, which takes the ratio.
* During the bias wait or the trim it waits for the trim to end and is taken as band search starts.
* During band search it restarts the search at the end of the current restart, with the divider
  stopped, and during the GAIN_SCALE division at once.
* During acquisition, lock, a wake or a preload it clears LOCK and CODES_VALID and starts a band
  search, with the divider stopped on that edge.
* In the FAIL state it stays pending until the next start.
* In a manual run it restarts the manual start with the presets.

Standby
-------

STANDBY passes two flip-flops. On the edge after the synchronised request DCO_EN, DIV_RUN, TDC_TRIM
and PH_EN fall and TDC_RESET rises, TDC_EN falls on the next falling edge, the sequencer parks in
IDLE and the gated clock stops. BIAS_EN stays as it was, so a bias that has started runs on through
standby and its filtered nodes never restart from a rail. Reset sets BIAS_EN low and TDC_RESET high,
so the gated ring is held at a known state from reset to the first window. BAND, FINE, the
integrator, the TDC gain, N_ref and GAIN_SCALE stay in their flip-flops. The proportional term is
not held. The clock also runs after reset until the first TDC gain is formed, and whenever a write
to NREF changes the gain in use.

Standby before CODES_VALID abandons calibration, and the exit is a cold start. Otherwise the exit
is a wake:

#. DCO_EN rises with the held BAND, TDC_RESET is already high, and FINE is the held integrator
   rounded.
#. DIV_RUN rises WAKE_WAIT cycles later (at least 2), and TDC_EN on that falling edge.
#. The first window's reading is the baseline, the second window's difference is discarded, and
   the next five readings r0 to r4 give the drift r4 - r0 over four cycles.
#. The integrator takes (r4 - r0) * F in units of its 10 fractional bits, where F is
   round(2^18 / D4) saturated at 4095 (a D4 under 64). FINE loads the result rounded and PH_EN
   rises, both on the rising edge after the last reading, so PH_EN starts on a whole cycle. A busy
   reading among them skips the preload.
#. The PI loop runs with Kp x2 and Ki x4 for BOOST updates, then at normal gains.

Manual start
------------

With CONTROL.manual set when a start begins, the logic runs the loop bench's sequence. BAND and FINE
show their presets in IDLE and take them again at the start, the TDC gain comes from NREF,
GAIN_SCALE is unity and the gains are normal throughout. There is no trim, band search, gain
measurement, boost, rail or range action. BIAS_EN and DCO_EN rise on the first edge of the start
with TDC_RESET high, TDC_RESET falls after two cycles, DIV_RUN rises RELEASE cycles after DCO_EN (at
least 2), TDC_EN on that falling edge, the next reading is the baseline once the gain is valid, and
the loop runs from the reading after it with PH_EN high. Lock detection runs and drives LOCK. Every
exit from standby in manual mode is a start of the same kind.

Timing
------

=============================================== ======================================
Step                                            REF cycles
=============================================== ======================================
Synchronisers, STANDBY to the sequencer         2, then the sequencer acts on the next
Bias wait, DCO_EN to TDC_TRIM                   WAITS[7:0], at least 2
Trim, TDC_TRIM to band search                   17 (baseline, eight windows of 2)
Gain after the trim                             7, overlapping the first restart
Band search restart                             7
Binary steps                                    5 restarts
Nearest-band step                               8 restarts (none in band 31)
DCO gain measurement                            8 restarts
GAIN_SCALE division                             8
Acquisition start to the first update           RELEASE + 3
Lock                                            32 updates within 8 units
Loss of lock                                    4 updates beyond 64 units
Rail before the neighbouring band               64 updates
Busy updates before a new band search           16
Wake, DCO_EN to DIV_RUN                         WAITS[15:8], at least 2
Wake, DIV_RUN to the preload and PH_EN          8
Boost after the preload                         BOOST updates (reset 40)
=============================================== ======================================

With a bias wait of 25 cycles and RELEASE 4, the first acquisition update of a cold start comes
25 + 17 + 4 + 21 * 7 + 8 + 7 = 208 cycles (832 ns) after DCO_EN, of which 4 are the first
restart's wait for the trimmed gain. In the logic bench's behavioural loop (32 bands 5 % apart, a
1 % DCO error at mid-scale) LOCK rose 247 cycles after DCO_EN, and after a 1 % drift in standby
60 cycles after the wake's DCO_EN with a WAKE_WAIT of 10.

Synthesis
---------

``yosys -p "read_slang rtl/*.sv --top ishlock_logic; synth -top ishlock_logic"`` maps the logic to
9,006 generic two-input cells, of which 530 are flip-flops and one is the clock gate's latch, the
only latch. The run takes about 15 CPU-seconds. The first cut without calibration or standby
control was 3,522 cells with 198 flip-flops.

================= =====================
Part              Generic cells, alone
================= =====================
pi_filter         1,749
sequencer         1,458
tdc_decode        1,308
gain_scale        1,031
band_search       709
gain_divider      421
reg_block         407
tdc_trim          186
lock_detect       86
codes             36
standby_ctrl      9
================= =====================

The rest, about 1,600 cells, is the top level's two multipliers (the error by GAIN_SCALE and the
drift by F). The power budget assumed about 2,000 kit cells, and a kit mapping merges several
generic cells into one, so the kit's own count is still to be taken from the flow.
