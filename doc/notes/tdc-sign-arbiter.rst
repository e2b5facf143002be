TDC sign on junction areas
==========================

SIGN came from a flop that sampled DN on UP's rising edge. Its set-up time moved the decision away
from zero, and a window whose DIV edge came first by less than that read as REF first, with the
magnitude of a REF-first window, so the transfer folded there. Without junction areas the fold was
18 to 28 ps wide. With them, at ss_hot, the settling run read REF first down to a DIV−REF of
−37.4 ps and DIV first only from −40.4 ps.

At ss_hot the loop holds DIV−REF at about 31 ps (the target of 24 units less a TDC offset of
58 ps), so the fold reached the lock point. The settling run passed zero at its first undershoot,
read the undershoot as a small REF-first window and walked on to −47 ps, and its mean error over the
last 16 cycles read 25.9 ps against 20. The DIV-early step of 60 ps landed at −29 ps, and FINE did
not move in the ten cycles after it (four sign errors), while tt and ff_cold, whose lock points lie
at 57 and 68 ps, were not touched.

SIGN now comes from a mutual exclusion element on UP and DN: two cross-coupled NAND gates, the same
on both sides, grant the first rising edge. Each grant sets or resets a latch of two NOR gates
while clear is low, and hold resets it as it reset the flop. The grants are blocked during clear,
because UP falling a few picoseconds before DN would otherwise grant DN. Single windows from reset,
DIV−REF at the pins stepped by 8 ps from −88 to +72 ps, read DIV first down to −7.9 ps and REF
first from +0.1 ps at tt, ss_hot and ff_cold. These were one-off runs of the TDC bench's deck with
negative source windows. The TDC bench itself sweeps REF-first windows only, so no row of the
project judges the sign through zero yet.

The reading at zero is not subtracted, so the signed transfer still jumps by twice the TDC's offset
at zero, with the right sign on both sides.
