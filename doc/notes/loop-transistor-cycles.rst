Transistor cycles that can fail
===============================

The rows of the cycle count, the correction's sign and the reference spur came from one transistor
run of the whole IP that could not fail them. The count was taken between DIV edges, which is the
divider's own ratio. The run started at the target, not at the skew the logic holds, the one step
tried had the sign of the start's error, and the spur was read over two periods just after PH_EN
rose, with an ideal supply. This note gives what the bench does now and what it costs.

Start
-----

The logic's wrapper for co-simulation takes a preset ``awake``. With it the wrapper shows
``bias_en`` and the codes at their presets from time zero and ``dco_en`` from the release of reset,
and hands over to the logic once the logic drives the same values, which it does on its first REF
edge out of reset. The bias starts with the supply, so the run has no edge on ``bias_en``. The
DCO's ring holds the pattern that ``.ic`` sets until ``dco_en`` rises, and ``dco_en`` low holds
the phase path's enable flops in reset through the ramp (note "Phase path enabled at the start of
the whole-IP runs"). The logic itself is unchanged: it still leaves reset on twelve REF edges at
4 GHz, because its reset synchroniser, standby synchroniser and TDC gain take that many edges, and
on 250 MHz edges they would cost 48 ns of the whole IP.

The start from an operating point, as the DCO tuning bench does, was tried and does not converge
for the whole IP: gmin and source stepping fail at tt, and at ff_cold the transient operating
point stops with "timestep too small". The gated ring of the TDC holds its state between windows
and has no operating point. The run therefore starts from a supply ramp with ``uic``.

The manual start of the logic already holds TDC_RESET for two cycles, arms the PFD half a period
after the divider's release and takes the first window as its baseline, so the first difference
is discarded. Each run now checks this: TDC_RESET pulsed and released before TDC_EN rises, the
TDC read in its reset state (position 0) on the last falling REF edge before the first window,
and FINE unchanged after the baseline reading.

Supply
------

The supply reaches the IP through 0.1 Ω and 1 nH with 100 pF on chip (``rpackage``,
``lpackage`` and ``cdecouple`` in ``benches/loop_cycles.sp``). The package resonates near
500 MHz with a Q of about 30. The board supply ramps over exactly one period of that resonance,
which would leave an unloaded rail without ringing, and the logic leaves reset 150 ps after the
ramp. The IP's own current as it starts still excites the resonance (see Results).

Alignment and held skew
-----------------------

The alignment run goes five reference cycles past the divider's release. It gives the ring with
the phases gated (from 0.5 ns after the release until PH_EN rises) and running (from 0.5 ns after
PH_EN until the logic first moves FINE), printed as ``ph_gate_shift_pct``, and it reads the TDC's
state and count on REF's falling edges in every window that REF opened. The TDC's offset is the
mean of the reading less the pin skew, and the held skew is the target less that offset. REF is
placed so that the first window's DIV edge falls at the held skew, and from the third edge on it
moves early by what the unloaded cycle gains. Where FINE must move or fewer than three windows
were read, a second run with REF so placed reads the TDC near the held skew.

The gated ring must be taken after the release. Taken from the start of the run it read 3.95 GHz
against 4.06 GHz after the release at tt, because the ring runs slow while the supply ramps.

Step runs
---------

Three runs start from the same locked start side by side. The held run holds lock for eleven REF
periods, eight of them from the fourth slow edge, 3.96 ns after PH_EN rises, for the spur. The
DIV-late run steps REF early by 60 ps after three locked readings, and the DIV-early run steps it
late by 60 ps at the same edge. The spur's periods first ran ahead of the DIV-late step in one run
of nineteen slow cycles, which set the loop bench's wall time at every corner, and the three runs
of twelve and thirteen cycles now take about two thirds of that time for a fifth more CPU. Each run
fails when
DIV − REF in the baseline window or the first acting one lies more than 5 ps from the held skew.
These are the windows that the bench places. From there on the skew is the loop's own, and its
largest departure before the step, or to the end of the held run, is printed as
``locked_skew_drift_ps``. Each run prints its own ``count_error``, and each step run its
``sign_errors``.

A first rule judged the mean skew of all locked cycles before the step, and the DIV-late run at tt
failed it at 10.0 ps. That run started 0.9 and 0.6 ps from the held skew and then drifted late by
about 2 ps a cycle to 14.9 ps, while FINE rose from 272 to 277. The running ring is measured in
the 3.5 ns between PH_EN and the first change of FINE, and the loaded ring goes on slowing after
that by about 0.15 %, which the loop works off in steps of one TDC LSB (10 ps at tt).

The cycles of each REF period are the DCO's phase advance across it, read from the divider clock's
edges at the buffered REF edges, so an edge that sits on a REF edge moves a fraction of a cycle
and not a whole one. The count error is the largest departure of a rounded period from N, and one
cycle more where the sum over k periods strays more than a cycle from N k or DIV − REF ends more
than half a DCO period from the held skew.

The spur is fitted over the eight locked periods of the held run: the timing residue's trend
(a quadratic) and every harmonic of REF are fitted together, the trend is removed, and the rest is
averaged over the periods. The resolution printed beside it is the standard error of the averaged
component, from its scatter between periods.

Step and tolerances
-------------------

The default charge tolerance of 10 fC never binds on nodes of about 1 fF, so the 5 ps largest
step sets the step everywhere. Binding it costs more than it saves here, because some node of the
ring, phase path or divider switches in almost every step.

======================================== ============ ============ ================================
Deck (alignment, two slow cycles, 11 ns) Steps        CPU          Last divider clock edge
======================================== ============ ============ ================================
tt, 5 ps, default tolerance              2,508        122 s        11,365.5 ps
tt, 10 ps, ``chgtol=5e-16``              5,973        284 s        11,345.9 ps
ff_cold, 5 ps, default tolerance         stalls at 3.24 ns (40 s)
ff_cold, 5 ps, ``chgtol=5e-16``          7,584        392 s        11,238.0 ps
ff_cold, 2.5 ps, default tolerance       4,743        248 s        11,244.3 ps
======================================== ============ ============ ================================

At tt the charge-bound run put the divider clock 20 ps earlier after 11 ns (0.17 %), which is the
default tolerance's error on the ring's period that the note "Loop runs: cost and convergence"
gives. At ff_cold the 2.5 ps step and ``chgtol=5e-16`` agree within 6.2 ps over the same 11 ns
(0.06 %). A run that stalls at 5 ps is run again at a shorter step before the tighter tolerances,
and a run that starts at the step that an earlier run of the bench needed goes on from there.

The whole alignment deck at ff_cold (five slow cycles, 23.3 ns) was rerun at other settings. At
4 ps it stalled at 9.4 ns, and the DIV-late deck at 13.7 ns. Gear integration at 5 ps stalled at
5.7 ns, ``trtol=1`` and ``reltol=3e-4`` at 3.8 and 9.3 ns, and ``itl4=100``, a looser ``abstol``
and ``vntol``, or ``gmin=1e-10`` at 3.8 ns, as with no option. At 3 ps it ran at 16.3
CPU-seconds a nanosecond, against 22 at 2.5 ps, 29.5 at 5 ps with ``chgtol=1e-15`` and about 30 at
5 ps with ``reltol=1e-4``. The 3 ps run read the first three windows 0.9, 1.0 and 0.9 ps longer
than the 2.5 ps run and the ring 0.02 % slower, and the stage counts of two windows, which lay on
a stage's edge, differed by one. The DIV-late deck of nineteen slow cycles from the sign-off
rehearsal of commit 639fe46 at ff_cold, run again at 3 ps, gave the spur at -59.1 dBc against
-55.3 at 2.5 ps, both at their resolution (-54.3 and -53.1 dB), the same DCO cycles in every REF
period to within 0.02, the same rise of FINE after the step (274 to 285 against 274 to 284), and
DIV - REF within 4 ps of the 2.5 ps run's in every period. A stalled run is therefore retried at
3 ps, then at 2.5 ps.

Results
-------

The loop bench was run with ``signoff sim`` and one worker. At tt the run of commit 47833f5 failed
on the first rule for the locked skew; its simulations are those of the present rule, and the
figures below were computed from its waveforms with the present bench code. At ff_cold the run of
commit bd4a9b1 and at ss_hot the run of commit 6ac4f82 passed their rows of count, sign and spur.
At ss_hot the DIV-early run printed a drift of 3,981 ps, because a DIV edge that came before its
REF edge was paired with the REF edge before; the pairing now takes the nearest REF edge, and the
figure below is recomputed from the same waveforms. At ff_cold the alignment stalled at 5 ps and
ran at 2.5 ps. At ff_cold and ss_hot FINE moved (271 to 273, 192 to 206), so a second alignment run
read the TDC near the held skew.

======================================== ================== ================== ==================
Figure                                   tt                 ss_hot             ff_cold
======================================== ================== ================== ==================
ph_gate_shift_pct                        1.40               1.85               1.52
transistor_tdc_offset_ps                 26.6 (3 windows)   59.4 (6 windows)   24.5 (6 windows)
tdc_offset_ps of the settling run        30.9               48.4               21.9
start_skew_error_ps, late and early      0.85, 0.85         0.87, 0.87         1.18, 1.18
locked_skew_drift_ps, late and early     14.9, 5.3          31.0, 15.9         3.57, 2.81
count_error, late and early              0, 0               0, 0               0, 0
sign_errors, late and early              0, 0               0, 0               0, 0
ref_spur_dbc                             -59.4              -52.8              -59.2
ref_spur_resolution_db                   -55.8              -52.4              -52.6
analog_power_mw                          2.25               1.69               3.01
======================================== ================== ================== ==================

At every corner the spur lies at or below its resolution, which is set by the loop's own wander
from period to period. The supply's ripple in the spur's periods was 1.8 mV peak to peak at tt,
13 mV at ss_hot and 17 mV at ff_cold. At ff_cold the rail still rings from the start near the
package's resonance, at 24 mV peak to peak from 8 to 16 ns, 10 mV from 24 to 32 ns and 2 mV from
40 ns on, so part of the spur's periods sees a decaying ring that is not locked to REF. The spur's
fit takes it as scatter, which widens the resolution. A decoupling capacitor with its series
resistance, or a later spur window, would remove it.

At ss_hot the loop drifted early by 31 ps over the eight locked periods while FINE fell from 206
to 198, and at tt late by 15 ps while FINE rose from 272 to 277. The held skew taken from the
alignment's windows, which are 320 to 520 ps long, also differs from the settling run's offset,
taken over 43 windows near the held skew, by 4 ps at tt and 11 ps at ss_hot. The drift before the
DIV-late step has the opposite sign to the step at ss_hot and the same sign at tt, and the DIV-early
run steps against the drift at tt, so at each corner one of the two steps is taken against it.

Held run
--------

The runs below are ``signoff sim`` of the loop bench on the code of commit 7a9ae7c, one corner a
run with ``ISHLOCK_WORKERS=2``, the three corners at once on the eight cores. Every loop row was
met at every corner. The two step runs are one run up to the step, so they print the same start
and drift.

======================================== ================== ================== ==================
Figure                                   tt                 ss_hot             ff_cold
======================================== ================== ================== ==================
transistor_fine_preset                   274 (from 271)     200 (from 192)     273 (from 272)
transistor_tdc_offset_ps                 31.5               49.2               23.9
start_skew_error_ps, every run           1.52               0.73               0.62
locked_skew_drift_ps, held and steps     11.1, 7.2          7.4, 4.3           9.5, 7.4
count_error, held, late and early        0, 0, 0            0, 0, 0            0, 0, 0
sign_errors, late and early              0, 0               0, 0               0, 0
ref_spur_dbc                             -61.4              -62.1              -57.0
ref_spur_resolution_db                   -53.3              -55.3              -53.6
transistor_cpu_minutes                   45.0               37.3               64.6
loop bench cpu_minutes                   58.1               48.4               83.1
Wall time of the loop bench (minutes)    23.9               20.1               35.8
======================================== ================== ================== ==================

At ff_cold the bench's wall time was 2.3 minutes of band probe, 1.1 minutes of TDC trim beside
it, 1.1 minutes of band runs, 1.1 minutes of the alignment that stalled at 5 ps, 6.4 and 7.6
minutes of the two alignment runs at 3 ps, and 17.2 minutes of the three locked runs side by side.
The held run costs the bench about a fifth more CPU than the two runs before it, and takes the
DIV-late run's six extra slow cycles off the bench's wall time.

Recorded start
--------------

Every run of the bench probed eight bands, ran the alignment at the model's preset FINE with REF
unmoved, and then ran it again at the FINE that the running ring asked for with REF placed: at
ff_cold about 2.3 minutes of probe, a stalled minute at 5 ps and two alignment runs of 7 to 8
minutes each before the locked runs could start, and the three corners' locked runs then shared
the cores with everything else.

The loop bench now reads a recorded start for its corner, ``tests/cases/loop_start_CORNER.json``,
written by ``python3 -m benches.loop_case`` (``make loop-case``) from a loop run: the band, the
FINE the whole IP ran at, the shift of REF that placed the baseline window at the held skew, the
ring's advance before PH_EN rose and the step the whole IP ran at. The bench measures the band's
three points again and moves to the next band where they do not hold N times the reference. In
the band recorded, the held run and the two step runs start at once from the recorded FINE, step
and placement, and the held run is read as the alignment run: the ring gated and running for
``ph_gate_shift_pct``, and the TDC's offset over its windows, all near the skew it holds, for the
held skew. Every run's start is then judged against that held skew as before, and if any run
starts more than 5 ps from it, or the held run cannot be read, the alignment runs place REF again
(the first at the recorded start where that missed by 10 ps or less, and with REF unmoved
otherwise; a second where the first's two start windows lie more than 10 ps from the held skew or
2.5 ps from each other) and the three runs start again. Where no start is recorded for a corner,
the bench probes and places as before. The recorded start only saves runs: every figure is read
from this run's own simulations, and a start that no longer fits the circuit costs the alignment
runs and a second set of locked runs.

Two rules tried on the way failed in rehearsals. The first kept the first alignment run alone where
the FINE that the running ring suggested lay within two codes of the one it ran at, and sent tt and
ss_hot to a second alignment run: the running ring is measured over about 3 ns while the package
supply still rings, and at tt it read 3.9962 GHz at FINE 271 and 3.9959 GHz at FINE 274, so that
reading moves by three codes from run to run. The second compared the first two windows the TDC
read, but those are the first acting window and the next, not the baseline window and the first
acting one that the start check reads, and at ff_cold it sent the run to a second alignment for a
3.0 ps step between windows that the locked runs never see (their start read 0.6 ps).

In the sign-off run of commit ef6722e (``.ci/run`` in a fresh clone, 36 minutes) every corner kept
its recorded start, and the locked runs reproduced those of the rehearsal of 490c87c from which the
start was recorded, whose decks they equal: the same spur, counts and signs.

======================================== ================== ================== ==================
Figure                                   tt                 ss_hot             ff_cold
======================================== ================== ================== ==================
alignment_runs                           0                  0                  0
transistor_tdc_offset_ps (held run)      32.1               48.9               22.3
start_skew_error_ps, every run           2.15               0.50               1.78
count_error, held, late and early        0, 0, 0            0, 0, 0            0, 0, 0
sign_errors, late and early              0, 0               0, 0               0, 0
ref_spur_dbc                             -61.4              -62.1              -57.0
ph_gate_shift_pct (held run)             0.076              0.017              -0.037
ph_gate_shift_pct (alignment, 490c87c)   -0.006             0.122              -0.030
transistor_cpu_minutes                   33.2               28.5               44.5
loop bench cpu_minutes                   40.8               35.3               57.8
Wall time of the loop bench (minutes)    17.1               15.7               21.7
======================================== ================== ================== ==================

The held skew is now read over the held run's ten windows, all near it, where before it was read
over the alignment runs' six, three of them far from it, so the start error is measured against
a slightly different skew (2.15 against 1.52 ps at tt). The ring's shift with the phases gated
is read from PH_EN until the logic first moves FINE, which in the held run, started in lock, comes
later than in an alignment run: the two readings differ by up to 0.1 % at the same codes, while
the package supply still rings, against the row's 0.2 %.

A held run of eleven slow edges, one shorter, failed at ss_hot in the rehearsal of 249611d with
"fewer than eight locked REF periods after PH_EN": PH_EN rises 38 ps after the third slow edge,
so the first REF edge 2 ns after it is the fourth, and eight periods from it need twelve edges.

Cost
----

CPU minutes of one ngspice thread, from each run's own accounting.

================================ ========== ========== ====================================
Run                              tt         ff_cold    Before (tt, ff_cold)
================================ ========== ========== ====================================
Alignment                        4.7        13.8   9.6 ff_cold (three slow cycles)
DIV-late step (19 slow cycles)   15.1       29.1
DIV-early step (13 slow cycles)  11.1       19.3
Transistor cycles with start     30.9       61.6   18.9, 57 (one step, 13 slow cycles)
Settling run                     7.6        7.1  10 to 12
================================ ========== ========== ====================================

The transistor cycles take 30.9 CPU-minutes at tt and 31.0 at ss_hot against their 25, and the
loop bench about 43 and 41.1 against its 40. They run two steps where there was one and a longer locked stretch, so the whole
IP is simulated for 159 ns at tt where it was about 65 ns before. Each run simulates the start (5.3 ns)
and the three locked cycles that the DIV-early run shares with the DIV-late one. At ff_cold the transistor cycles take 61.6 CPU-minutes and the loop bench 75.2, so they do not fit
their 25 and 40. The 2.5 ps step costs about twice the tt step a nanosecond, and FINE moved enough
for a second alignment run. The cycles now run at every corner in the sign-off.
