* bitcell butterfly: hold and read VTCs of both halves, written for python3 -m buds.snm

.param vdd=1.2

xdut bl blb wl vdd vss bitcell

vvdd vdd 0 {vdd}
vvss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0

* FORCING SOURCES
* A node is forced through a 1 mOhm resistor and released by raising it to 1 POhm, because a
* source cannot be taken out of the circuit between two sweeps.
vforceq forceq 0 0
vforceqb forceqb 0 0
rforceq forceq xdut.q 1e15
rforceqb forceqb xdut.qb 1e15

.control
set wr_singlescale
set wr_vecnames
let supply = @vvdd[dc]
let step = supply / 240

* HOLD
alter rforceq = 1e-3
dc vforceq 0 $&supply $&step
wrdata hold_force_q.dat v(xdut.q) v(xdut.qb)
alter rforceq = 1e15
alter rforceqb = 1e-3
dc vforceqb 0 $&supply $&step
wrdata hold_force_qb.dat v(xdut.q) v(xdut.qb)
alter rforceqb = 1e15

* READ
alter vwl dc = $&supply
alter rforceq = 1e-3
dc vforceq 0 $&supply $&step
wrdata read_force_q.dat v(xdut.q) v(xdut.qb)
alter rforceq = 1e15
alter rforceqb = 1e-3
dc vforceqb 0 $&supply $&step
wrdata read_force_qb.dat v(xdut.q) v(xdut.qb)
.endc

.end
