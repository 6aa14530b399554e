* bitcell write trip of both sides and N-curve, WL on

.param vdd=1.2
.param qhigh=1

xdut bl blb wl vdd vss bitcell

vvdd vdd 0 {vdd}
vvss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
.nodeset v(xdut.q)={vdd*qhigh} v(xdut.qb)={vdd-vdd*qhigh}

* N-CURVE SOURCE
* Q is forced through 1 mOhm in the N-curve sweep only and hangs on 1 POhm otherwise, because a
* source cannot be taken out of the circuit between sweeps.
vforceq forceq 0 0
rforceq forceq xdut.q 1e15

.control
let supply = @vvdd[dc]
let step = supply / 600
let half = supply / 2

* BL SIDE
dc vbl $&supply 0 -$&step
let held = v(xdut.q)[0] - v(xdut.qb)[0]
if held < half
  echo "Error: the cell did not start with Q = 1 (Q - QB = $&held V)"
  quit 1
end
meas dc trip_bl_v find v(bl) when v(xdut.q)=v(xdut.qb)
let margin = 1000 * trip_bl_v
set margin_bl = "$&margin"
echo "write_margin_bl = $margin_bl"

* BLB SIDE
alterparam qhigh=0
reset
dc vblb $&supply 0 -$&step
let held = v(xdut.qb)[0] - v(xdut.q)[0]
if held < half
  echo "Error: the cell did not start with QB = 1 (QB - Q = $&held V)"
  quit 1
end
meas dc trip_blb_v find v(blb) when v(xdut.q)=v(xdut.qb)
let margin = 1000 * trip_blb_v
set margin_blb = "$&margin"
echo "write_margin_blb = $margin_blb"

if $margin_bl < $margin_blb
  echo "write_margin = $margin_bl"
else
  echo "write_margin = $margin_blb"
end

* N-CURVE
* The third zero of the current, the stable 1, lies at VDD, where no device on the Q side carries
* current with BL at VDD, so the write-trip voltage is taken from the second zero to VDD.
alterparam qhigh=0
reset
alter rforceq = 1e-3
dc vforceq 0 $&supply $&step
let inq = -i(vforceq)
meas dc ncurve_a_v when inq=0 cross=1
meas dc ncurve_b_v when inq=0 cross=2
meas dc sinm_a max inq from=$&ncurve_a_v to=$&ncurve_b_v
meas dc wti_a min inq from=$&ncurve_b_v to=$&supply
let svnm = 1000 * (ncurve_b_v - ncurve_a_v)
let wtv = 1000 * (supply - ncurve_b_v)
let sinm = 1e6 * sinm_a
let wti = -1e6 * wti_a
echo "svnm = $&svnm"
echo "sinm = $&sinm"
echo "wtv = $&wtv"
echo "wti = $&wti"
.endc

.end
