* ring impulse sensitivity: charge kicks on one ring node in one transient, then a current step into the
* ring's supply for the frequency's sensitivity to current

* expects the corner, band, fine, charge, kick1..kick20, step_at, step_current, maxstep, stop, the
* integration options and the .tran line from the run, with the DCO deck included ahead of this one
.param edge=20p halfwidth=2p

* charge kicks into r0p, triangles of 4 ps
ikick 0 xdco.r0p pwl(0 0
+ {kick1-halfwidth} 0 {kick1} {charge/halfwidth} {kick1+halfwidth} 0 {kick2-halfwidth} 0 {kick2} {charge/halfwidth} {kick2+halfwidth} 0
+ {kick3-halfwidth} 0 {kick3} {charge/halfwidth} {kick3+halfwidth} 0 {kick4-halfwidth} 0 {kick4} {charge/halfwidth} {kick4+halfwidth} 0
+ {kick5-halfwidth} 0 {kick5} {charge/halfwidth} {kick5+halfwidth} 0 {kick6-halfwidth} 0 {kick6} {charge/halfwidth} {kick6+halfwidth} 0
+ {kick7-halfwidth} 0 {kick7} {charge/halfwidth} {kick7+halfwidth} 0 {kick8-halfwidth} 0 {kick8} {charge/halfwidth} {kick8+halfwidth} 0
+ {kick9-halfwidth} 0 {kick9} {charge/halfwidth} {kick9+halfwidth} 0 {kick10-halfwidth} 0 {kick10} {charge/halfwidth} {kick10+halfwidth} 0
+ {kick11-halfwidth} 0 {kick11} {charge/halfwidth} {kick11+halfwidth} 0 {kick12-halfwidth} 0 {kick12} {charge/halfwidth} {kick12+halfwidth} 0
+ {kick13-halfwidth} 0 {kick13} {charge/halfwidth} {kick13+halfwidth} 0 {kick14-halfwidth} 0 {kick14} {charge/halfwidth} {kick14+halfwidth} 0
+ {kick15-halfwidth} 0 {kick15} {charge/halfwidth} {kick15+halfwidth} 0 {kick16-halfwidth} 0 {kick16} {charge/halfwidth} {kick16+halfwidth} 0
+ {kick17-halfwidth} 0 {kick17} {charge/halfwidth} {kick17+halfwidth} 0 {kick18-halfwidth} 0 {kick18} {charge/halfwidth} {kick18+halfwidth} 0
+ {kick19-halfwidth} 0 {kick19} {charge/halfwidth} {kick19+halfwidth} 0 {kick20-halfwidth} 0 {kick20} {charge/halfwidth} {kick20+halfwidth} 0)

* current step into the ring's supply
istep 0 xdco.vtop pwl(0 0 {step_at} 0 {step_at+edge} {step_current})

* the run starts with uic from a travelling-wave state of the ring
.ic v(xdco.r0p)={0.6*vdd} v(xdco.r0n)=0 v(xdco.r1p)={0.6*vdd} v(xdco.r1n)=0
+ v(xdco.r2p)=0 v(xdco.r2n)={0.6*vdd} v(xdco.r3p)=0 v(xdco.r3n)={0.6*vdd}

.control
set wr_singlescale
save v(xdco.r0p) v(xdco.r0n) v(xdco.r1p) v(xdco.r1n) v(xdco.r2p) v(xdco.r2n) v(xdco.r3p) v(xdco.r3n) v(xdco.vtop) @n.xdco.xbias.nstarve[ids]
run
rusage all
wrdata noise_isf.dat v(xdco.r0p) v(xdco.r0n) v(xdco.r1p) v(xdco.r1n) v(xdco.r2p) v(xdco.r2n)
+ v(xdco.r3p) v(xdco.r3n) v(xdco.vtop) @n.xdco.xbias.nstarve[ids]
.endc
