* array8x8 write-and-read patterns, written for python3 -m buds.pattern

.param vdd=1.2

* TIMING
* Each row is written in one cycle and read in one cycle, so a pattern takes 16 cycles. The read pulse is short
* because a bitline of eight cells carries only about 2 fF on the schematic and 8 fF extracted. At ss_cold it leaves
* about 120 mV on the extracted array.
.param t_cycle=700p
.param t_edge=10p
.param t_precharge=100p
.param t_wordline=150p
.param t_write=400p
.param t_read=60p
.param t_step=5p
* The B sources use t_pattern, because ngspice pastes {16*t_cycle} into their expressions without brackets.
.param t_pattern={16*t_cycle}
.param r_drive=1k
.csparam t_cycle={t_cycle}
.csparam t_write_sample={t_wordline + t_edge + t_write}
.csparam t_read_sample={t_wordline + t_edge + t_read}
.csparam t_step={t_step}
.csparam t_stop={4*t_pattern}

* PATTERNS
* 0 all 0, 1 all 1, 2 checkerboard, 3 inverse checkerboard, with 1 for Q high. The post script takes each written
* bit from the bitlines at the end of its write, so this function is the only definition of the patterns.
.func bit(pattern, row, column) {pattern == 1 ? 1 : pattern == 2 ? row + column - 2*floor((row + column)/2)
+ : pattern == 3 ? 1 - row - column + 2*floor((row + column)/2) : 0}

xdut bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdd vss
+ array8x8

vvdd vdd 0 {vdd}
vvss vss 0 0

* CONTROLS
* The precharge clock runs in every cycle, but its switches see v(pre) - v(we) and stay off while the write
* drivers are on.
vwe we 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {8*t_cycle - 2*t_edge} {t_pattern})
vpre pre 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {t_precharge} {t_cycle})
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* BITLINE DRIVERS
* The data source steps at each cycle start, while the wordlines are low.
.subckt column_driver bl blb pre we supply column=0
bdata data 0 v = {vdd} * bit(floor(time/{t_pattern}), floor(time/{t_cycle}) - 16*floor(time/{t_pattern}),
+ {column})
bdatab datab 0 v = {vdd} - v(data)
spre bl precharge pre we bench_switch
rpre precharge supply {r_drive}
spreb blb precharge_b pre we bench_switch
rpreb precharge_b supply {r_drive}
swrite bl write we 0 bench_switch
rwrite write data {r_drive}
swriteb blb write_b we 0 bench_switch
rwriteb write_b datab {r_drive}
.ends

xcolumn0 bl0 blb0 pre we vdd column_driver column=0
xcolumn1 bl1 blb1 pre we vdd column_driver column=1
xcolumn2 bl2 blb2 pre we vdd column_driver column=2
xcolumn3 bl3 blb3 pre we vdd column_driver column=3
xcolumn4 bl4 blb4 pre we vdd column_driver column=4
xcolumn5 bl5 blb5 pre we vdd column_driver column=5
xcolumn6 bl6 blb6 pre we vdd column_driver column=6
xcolumn7 bl7 blb7 pre we vdd column_driver column=7

* WORDLINE DRIVERS
* One pulse in the row's write cycle and one in its read cycle, every pattern.
.subckt wordline_driver wl row=0
vwrite wl read pulse(0 {vdd} {row*t_cycle + t_wordline} {t_edge} {t_edge} {t_write} {t_pattern})
vread read 0 pulse(0 {vdd} {(row + 8)*t_cycle + t_wordline} {t_edge} {t_edge} {t_read} {t_pattern})
.ends

xrow0 wl0 wordline_driver row=0
xrow1 wl1 wordline_driver row=1
xrow2 wl2 wordline_driver row=2
xrow3 wl3 wordline_driver row=3
xrow4 wl4 wordline_driver row=4
xrow5 wl5 wordline_driver row=5
xrow6 wl6 wordline_driver row=6
xrow7 wl7 wordline_driver row=7

.control
set num_threads=1
save v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6)
+ v(bl7) v(blb7)
tran $&t_step $&t_stop 0 $&t_cycle
linearize
let last = time[length(time) - 1]
if last < t_stop - t_step
  echo "Error: the transient stopped at $&last s"
  quit 1
end

* SAMPLES
* One line a cell and pattern, with the bitline differential at the end of its write and of its read.
echo "pattern row column written read" > pattern.dat
let pattern = 0
while pattern < 4
  let row = 0
  while row < 8
    let start = 16 * pattern * t_cycle + row * t_cycle
    let written_at = floor((start + t_write_sample) / t_step + 0.5)
    let read_at = floor((start + 8 * t_cycle + t_read_sample) / t_step + 0.5)
    foreach column 0 1 2 3 4 5 6 7
      let written = v(bl$column)[written_at] - v(blb$column)[written_at]
      let read = v(bl$column)[read_at] - v(blb$column)[read_at]
      echo "$&pattern $&row $column $&written $&read" >> pattern.dat
    end
    let row = row + 1
  end
  let pattern = pattern + 1
end
.endc

.end
