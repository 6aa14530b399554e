* bitcell read current of both sides, bitlines held at VDD and WL on

.param vdd=1.2
.param qhigh=0

xdut bl blb wl vdd vss bitcell

vvdd vdd 0 {vdd}
vvss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
.nodeset v(xdut.q)={vdd*qhigh} v(xdut.qb)={vdd-vdd*qhigh}

.control
let half = @vvdd[dc] / 2

* BL SIDE
op
let held = v(xdut.qb) - v(xdut.q)
if held < half
  echo "Error: the cell did not hold Q = 0 (QB - Q = $&held V)"
  quit 1
end
let current = -1e6 * i(vbl)
set current_bl = "$&current"
echo "read_current_bl = $current_bl"

* BLB SIDE
alterparam qhigh=1
reset
op
let held = v(xdut.q) - v(xdut.qb)
if held < half
  echo "Error: the cell did not hold QB = 0 (Q - QB = $&held V)"
  quit 1
end
let current = -1e6 * i(vblb)
set current_blb = "$&current"
echo "read_current_blb = $current_blb"

if $current_bl < $current_blb
  echo "read_current = $current_bl"
else
  echo "read_current = $current_blb"
end
.endc

.end
