* bitcell retention leakage in both states, WL low and bitlines at VDD

.param vdd=1.2
.param qhigh=1

xdut bl blb wl vdd vss bitcell

vvdd vdd 0 {vdd}
vvss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0
.nodeset v(xdut.q)={vdd*qhigh} v(xdut.qb)={vdd-vdd*qhigh}

.control
let half = @vvdd[dc] / 2

* Q = 1
op
let held = v(xdut.q) - v(xdut.qb)
if held < half
  echo "Error: the cell did not hold Q = 1 (Q - QB = $&held V)"
  quit 1
end
let current = -1e9 * (i(vvdd) + i(vbl) + i(vblb))
set leakage_q = "$&current"
echo "cell_leakage_q = $leakage_q"

* QB = 1
alterparam qhigh=0
reset
op
let held = v(xdut.qb) - v(xdut.q)
if held < half
  echo "Error: the cell did not hold QB = 1 (QB - Q = $&held V)"
  quit 1
end
let current = -1e9 * (i(vvdd) + i(vbl) + i(vblb))
set leakage_qb = "$&current"
echo "cell_leakage_qb = $leakage_qb"

if $leakage_q > $leakage_qb
  echo "cell_leakage = $leakage_q"
else
  echo "cell_leakage = $leakage_qb"
end
.endc

.end
