TDC short windows at ss_hot
===========================

The shaping run at ss_hot (windows of 75 to 125 ps at the pins) read 0 stages for its first two
windows of 83 ps and then between 4 and 8 stages for windows of similar length, so the fitted
offset and the shaping figure (443 stages) mean nothing there. At tt the same PFD and ring read
every window of the run. The window reaches the ring through a 1-fin complex gate and a 4-fin
driver for seven 2-fin footers or headers, and at ss_hot a pulse of about 80 ps does not bring the
gate to a full level, so the ring does not start or runs for part of the window only. The same slow
path gives the longer start-up latency seen in the locate run at ss_hot.

The fix is a faster window path (2-fin complex gates and a larger driver, or fewer gating fins) with
the dead zone measured at ss_hot by a window sweep from 20 to 120 ps, and a shaping run whose
shortest window clears that dead zone. Neither was done in the time available.
