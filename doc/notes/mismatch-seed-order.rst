Mismatch seeds under the sign-off header
========================================

The first sign-off run of the mismatch bench gave every one of the 40 seeds the same sample: each
spacing had a sigma of 0 ps, and the bench read 5.08 ps, the largest spacing error of that one
draw. The sign-off header that a command bench includes sets ``.option seed=1``, the bench's deck
set its own seed after it, and ngspice keeps the first seed it reads (two ``.option seed`` lines of
1 and 7 draw the sample of seed 1).

A run's own seed now goes ahead of the header. A test of ``header_lines`` holds that order, and the
bench read 9.68 ps with spacing sigmas of 2.4 to 3.0 ps over the same seeds.
