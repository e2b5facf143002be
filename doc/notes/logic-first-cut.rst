Logic, first cut
================

The first cut of the logic runs the PI loop from preset codes. It decodes the
gated-ring TDC, scales the stage count by a gain derived from N_REF, filters
the phase error and drives BAND, FINE and the enables of the analog blocks.
Band search, TDC trim, lock detection and the standby hold are placeholders
with their final ports. Their outputs stay inactive, so LOCK, CAL_FAIL and
TDC_TRIM are low.

Modules
-------

=============== ==========================================================
Module          Function
=============== ==========================================================
ishlock_logic   Top level
reset_sync      RST_N synchroniser, asynchronous assertion
reg_block       Presets and read-back on the register port
standby_ctrl    STANDBY synchroniser; a request holds the sequencer idle
sequencer       Start-up, baseline and the per-cycle strobes
gain_divider    gain = floor(2^20 / N_REF), four quotient bits a cycle
tdc_decode      Sampling, ring phase, cumulative position, scaled error
pi_filter       Integrator and proportional path
codes           BAND and FINE registers, FINE thermometer and binary map
band_search     Placeholder
tdc_trim        Placeholder
lock_detect     Placeholder
=============== ==========================================================

Registers
---------

The register port is synchronous to REF. A write takes effect on the rising
edge where REG_WRITE is high, and REG_RDATA follows REG_ADDR.

======= ======== =================================================== =======
Address Name     Fields                                              Reset
======= ======== =================================================== =======
0       BAND     [4:0] band preset                                   16
1       FINE     [8:0] FINE preset                                   256
2       RATIO    [1:0] RATIO, N = 14 + RATIO                         2
3       NREF     [9:0] stage transitions in one REF period           330
4       TARGET   [9:0] phase target in units of T/1024               24
5       GAINS    [3:0] a, [7:4] b, [11:8] c, [15:12] d               0x0531
6       RELEASE  [3:0] cycles from BIAS_EN to DIV_RUN                4
8       STATUS   [0] LOCK, [1] CAL_FAIL, [2] running, [3] gain valid read only
9       CODES    [8:0] FINE, [13:9] BAND                             read only
10      GAIN     [15:0] gain in use                                  read only
======= ======== =================================================== =======

Kp = 2^-a + 2^-b and Ki = 2^-c + 2^-d, and a field of 0 removes its term.
The reset gains give Kp = 0.625 and Ki = 0.03125 code per unit of phase error.
A RELEASE below 2 acts as 2, so the divider never starts while the TDC is
still in reset.

Start-up
--------

The sequencer leaves idle on the first REF rising edge after reset and
STANDBY are both released. BIAS_EN, DCO_EN and TDC_RESET rise together, with
BAND and FINE already loaded from the presets. TDC_RESET stays high for two
cycles, DIV_RUN rises RELEASE cycles after BIAS_EN and TDC_EN one cycle after
DIV_RUN. The first reading with TDC_EN high is a baseline. From the next
reading on, the filter updates FINE every cycle and PH_EN is high. A baseline
reading that is still busy is repeated, and the loop does not start before
the gain is valid.

A cold start with new presets writes the registers while STANDBY is held high,
then releases STANDBY. Every exit from standby is a cold start in this cut.

Data path
---------

The TDC outputs are sampled on REF's falling edge. FINE, the integrator and
the previous position are loaded on the next rising edge. The decode follows
the fixed interface rules. The items below are the choices the interface
leaves open.

* The phase error is e = floor(e_raw * gain / 2^10), and e_err = e - TARGET.
* A reading with BUSY high means the window is still open half a period after
  REF, so DIV is more than T/2 late. It gives e = 512 and the next reading
  becomes a new baseline. Repeated busy readings each update the filter.
* gain saturates at 65535 for N_REF below 17, N_REF = 0 included.
* The integrator holds 19 bits with 10 fractional bits and saturates at 0
  and 511 + 1023/1024. Both filter terms are formed as
  (e_err * 2^10) >>> shift, an arithmetic shift that rounds toward minus
  infinity.
* FINE = (I + P + 512) >>> 10, clamped to 0..511, so halves round up.
* While I + P lies beyond a rail, an integrator step toward that rail is
  dropped, so a long excursion does not wind the integrator past the code
  range (the model's relock case needs this to stay within 250 ns).
* A preset load sets the integrator to FINE preset * 2^10.
