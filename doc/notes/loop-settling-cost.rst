Settling run cost and convergence
=================================

The settling run (transistor TDC and reference buffer, co-simulated logic, behavioural oscillator
and divider) first stopped with "timestep too small" within the first nanosecond, at an internal gate
node of a kit buffer. Four causes were found in short decks at tt.

A kit cell driven straight from an ideal source, or from a kit bench driver during the supply ramp,
stalls the step at its first gate node. A series resistor did not help. The failures moved with the
step sequence rather than with any one event.

A kit ``DFFASRHQNx1`` stalls at a reset release after a long step. With ``chgtol=1e-17`` (the
default of 10 fC is a thousand times the charge on a 7 nm node) a lone flip-flop ran through a reset
release at steps of up to 200 ps, where no setting of reltol, trtol, gmin, shunt resistance or gear
integration had helped. The loop decks now run ``.option method=trap chgtol=1e-17`` on the default solver (KLU failed at a REF edge in the TDC's own runs).

A control block that runs the analysis and writes the waveforms runs the analysis a second time in
batch mode unless it ends with ``quit``. Both loop decks quit after writing.

With those fixes the settling deck runs, but slowly. The TDC alone is 749 transistors (the PFD's kit
cells 216, the gated ring 103, the two counters 292 and the 22 output buffers), and its extracted
kit cells bring the deck to 7,700 equations. A Newton iteration takes about 20 ms, of which the
BSIM-CMG evaluations are about three quarters (with the kit's schematic netlists in place of the
extracted ones the deck has 1,860 equations and an iteration still takes 14.5 ms). The steps stay
near 1 ps through the REF cycle, so one reference cycle of the settling run takes about five minutes
on a loaded machine, and the 75 cycles of the run several hours.

One settling run at tt did finish outside CI, on the default solver with ``chgtol=1e-17`` and a 20 ps
largest step: 22 reference cycles in about 75 minutes on a machine shared with six other
simulations. From 162 ps of phase error the loop settled within 12 ps in ten cycles, and FINE went
from 256 to 289 and back to 257 (``doc/lock_transient.png``, band 9, the earlier register gains Kp
0.75 and Ki 1/32). The run showed two faults of the bench. Its waveform file carries a header line,
which the reader now skips, and the model starts correcting two cycles before the transistors,
because the comparison starts at the first DIV edge while the logic takes its baseline only after
tdc_en rises. Over the 17 cycles the model's error reads 40 %, so the comparison must start at the
first reading the logic acts on before model_error_pct can mean anything.
