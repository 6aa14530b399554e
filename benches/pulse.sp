* oneshot tap widths and pulse count, written for python3 -m buds.pulse

.param vdd=1.2

* SCHEDULE
* The supply ramps with TRIG low and T1 T0 = 01. The taps then step through 11 and 10 to 00 with TRIG low, and
* TRIG fires once for each tap from 0 to 3, each time after t_gap low, because the chain and the taps take up to
* 3 ns to recover at ss_cold. Tap 2 holds TRIG high for t_long, far past the longest tap. T0 and T1 both change
* before tap 2.
.param t_ramp=100n
.param t_edge=30p
.param t_high=2n
.param t_long=8n
.param t_gap=10n
.param t_set=5n
.param t_fire0={t_ramp + t_gap}
.param t_fire1={t_fire0 + t_high + t_gap}
.param t_fire2={t_fire1 + t_high + t_gap}
.param t_fire3={t_fire2 + t_long + t_gap}
.param t_stop={t_fire3 + t_high + t_gap}
.param t_step=10p
.csparam t_stop={t_stop}
.csparam t_step={t_step}

* STEP
* ngspice holds its step to the print step unless given a maximum. With a maximum of t_max the step must follow the
* edges, and the charge tolerance chgtol of 1e-14 C by default is larger than the charge on the chain's nodes, so
* the truncation error would never shorten a step. At chgtol=1e-17, trtol=1 and reltol=1e-4 the steps shorten at
* every edge, and at ss_cold the widths stay within 0.2 ps of a run with a 1 ps maximum step (doc/steps.md).
.param t_max=200p
.csparam t_max={t_max}
.option chgtol=1e-17 trtol=1 reltol=1e-4

xdut trig t0 t1 pulseb vdd vss oneshot

vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vvss vss 0 0
vtrig trig 0 pwl(0 0
+ {t_fire0} 0 {t_fire0 + t_edge} {vdd} {t_fire0 + t_high} {vdd} {t_fire0 + t_high + t_edge} 0
+ {t_fire1} 0 {t_fire1 + t_edge} {vdd} {t_fire1 + t_high} {vdd} {t_fire1 + t_high + t_edge} 0
+ {t_fire2} 0 {t_fire2 + t_edge} {vdd} {t_fire2 + t_long} {vdd} {t_fire2 + t_long + t_edge} 0
+ {t_fire3} 0 {t_fire3 + t_edge} {vdd} {t_fire3 + t_high} {vdd} {t_fire3 + t_high + t_edge} 0)
vt0 t0 0 pwl(0 0 {t_ramp} {vdd}
+ {t_ramp + 2*t_set/5} {vdd} {t_ramp + 2*t_set/5 + t_edge} 0
+ {t_fire1 - t_set} 0 {t_fire1 - t_set + t_edge} {vdd}
+ {t_fire2 - t_set} {vdd} {t_fire2 - t_set + t_edge} 0
+ {t_fire3 - t_set} 0 {t_fire3 - t_set + t_edge} {vdd})
vt1 t1 0 pwl(0 0
+ {t_ramp + t_set/5} 0 {t_ramp + t_set/5 + t_edge} {vdd}
+ {t_ramp + 3*t_set/5} {vdd} {t_ramp + 3*t_set/5 + t_edge} 0
+ {t_fire2 - t_set} 0 {t_fire2 - t_set + t_edge} {vdd})

* LOAD
* The PULSEB gates of the eight rwl_driver cells, pfet 1.65/0.35 and nfet 1.26/0.15 each, with their source and
* drain at the supply, and the met2 line along the driver column with its via stack.
xload0p vdd pulseb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.65 l=0.35
xload0n vss pulseb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
xload1p vdd pulseb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.65 l=0.35
xload1n vss pulseb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
xload2p vdd pulseb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.65 l=0.35
xload2n vss pulseb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
xload3p vdd pulseb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.65 l=0.35
xload3n vss pulseb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
xload4p vdd pulseb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.65 l=0.35
xload4n vss pulseb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
xload5p vdd pulseb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.65 l=0.35
xload5n vss pulseb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
xload6p vdd pulseb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.65 l=0.35
xload6n vss pulseb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
xload7p vdd pulseb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.65 l=0.35
xload7n vss pulseb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
cwire pulseb vss 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Twelve digits, because two steps at an edge can lie less than 1 fs apart.
set numdgt=12
save v(pulseb) v(vdd)
tran $&t_step $&t_stop 0 $&t_max
let last = time[length(time) - 1]
if last < t_stop - t_step
  echo "Error: the transient stopped at $&last s"
  quit 1
end
wrdata pulse.dat v(pulseb) v(vdd)
.endc

.end
