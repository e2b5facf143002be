Shift-pair gains and the bandwidth at low loop gain
===================================================

On the typical example the ideal gains for 8.5 MHz with the zero five times lower are Kp = 0.666
and Ki = 0.0285. The shift pairs nearest that point in crossover and zero ratio, Kp = 0.625 and
Ki = 0.0234, gave 14.1 MHz nominal but 9.7 MHz with the loop gain 25% low (``margins`` on the
example), under the specification's 10 MHz. ``design_gains`` now ranks the pairs by their distance
from the design point and keeps the first whose discrete loop holds at least 50° and 10 to 25 MHz
at both ends of the ±25% spread. That gives Ki = 0.03125, a zero ratio of about 4, 59° and 14.8 MHz
nominal, and 10.3 to 20.6 MHz over the spread.
