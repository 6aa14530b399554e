# Weak-cell detection

The weak-cell test runs on the extracted `rcrt_column`. Eight ratio cells on RWL0 to RWL7 hold the code k (rows 0 to
k - 1 store 0 on their BL side), the one-shot pulses all eight together, and the floating bitlines are then applied to
the cell under test (CUT), the column cell on WL0. A CUT with a 10 MOhm open in its Q-side pull-up drain flips, and a
sound CUT holds. The bench is `python3 -m buds.rcrt` (`buds/rcrt.py`), a command bench of `signoff/sram6t.toml`, and
the settings come from `calibration/codes.toml`, which `make calibrate` writes (`doc/calibration.md`).

## Bench

The bench takes the header and the extracted column that signoff hands it. For the weak CUT it inserts the open
between Q and the pull-up whose gate is on QB, found among the CUT's own flattened nets inside `rcrt_column`
(`buds/defects.py`). The bitline drivers and the precharge hand-over are ideal switches of the testbench. The test
pulse always comes from the drawn one-shot.

| figure | meaning |
| --- | --- |
| weak_flip | V(QB) - V(Q) at the end of the read wait, code pass (mV) |
| good_hold | V(Q) - V(QB) of the code pass or V(QB) - V(Q) of the inverse pass, the lower (mV) |
| pre_stress | CUT differential in the sense written, just before its wordline rises for the stress (mV) |
| bl_level, blb_level | bitlines 20 ps before the stress, after the ratio wordlines have fallen (mV) |
| bl_end, blb_end | bitlines 20 ps before the CUT's wordline falls (mV) |
| ratio_upsets | ratio cells whose differential changed sense after the pulse or at the end |
| c_bitline_ff | charge drawn from the BL driver as BL steps from VDD to 0 with every wordline low, over VDD |
| code, tap | the setting run |
| t_pulse_ps | RWL0 between its half-supply crossings |
| sound, cpu_s | 1 for a sound CUT, and the CPU seconds of the ngspice run |

- Without a seed the bench runs the weak CUT, and with one the sound CUT. The parameter `sound` (0 or 1) sets it
  explicitly, and the parameters `code`, `tap` and any of the design times take the place of the file's, which is
  how the shmoo and the stress sweep run.
- A weak CUT under 500 mV before the stress was caught by the write. It prints `weak_flip` as the lower of its
  flip and its pre-stress differential, so weak_detected fails there with a number.
- A sound CUT under 500 mV before the stress, a precharge more than 10 mV from VDD at release, a ratio code not
  held before the pulse, or a ratio wordline above 10% of VDD when the bitlines are sampled is a bench error, and the
  bench exits non-zero.
- A corner recorded as a miss runs its nearest setting and prints every figure. A corner absent from the file, a
  missing file or a garbled one is an error.

### Bitline load

The drawn column has 16 rows. The bench adds the other 112 rows of a 128-row bitline as two off access devices of
the kit model per bitline, with the extracted W, L and bitline-side AD and PD, one with its source at 0 V and one at
VDD, each with m = 56, and 112 rows of wire. The wire per row is the bitline's capacitor cards to the nets that every
row has (supplies, the other bitline, wordlines and cell nets) over 16 rows, averaged over BL and BLB, which gives
0.572 fF. The drawn column runs BL over VSS at its periphery end (7.3 fF against 2.2 fF on BLB), and with a separate
figure per bitline BLB fell 180 mV below BL at code 4 at ss_cold. Coupling to the one-shot and driver nets is left
out, because a taller column carries it once.

| corner | c_bitline_ff |
| --- | --- |
| tt | 114.2 |
| ss_cold | 117.2 |
| ff_hot | 112.1 |
| sf_hot | 110.6 |
| fs_cold | 119.2 |

The junction-plus-wire estimate (`defects.estimate_bitline_ff`, zero-bias junction and overlap of the access drain
plus the wire, 128 rows) is 101.0 fF a bitline, and `tests/test_rcrt.py` holds the simulated figure at tt within
25% of it.

## Sequence

The weak CUT runs the full sequence and the sound CUT the short form. The short form sets the ratio cells and the
CUT with `.ic`, has no writes and no settle, and runs the code pass and then, after `alterparam inverse=1` and
`reset`, the inverse pass, in which every ratio cell and the CUT hold the opposite data (8 - k zeros, CUT written to
QB = 1). The mismatch sample is kept across the reset, because signoff's header sets `.option seed`.

| step | full form (ns) | short form (ns) |
| --- | --- | --- |
| BL stepped to 0 for c_bitline_ff | 0.2 to 1.2 | 0.2 to 1.2 |
| ratio zeros written through RWLIN0 to RWLIN(k-1) | 2.2 to 4.2 | none |
| ratio ones written | 6.2 to 8.2 | none |
| CUT written 0 on WL0 | 10.2 to 12.2 | none |
| CUT written 1 on WL0 (write_ns) | 14.2 to 34.2 | none |
| settle (settle_ns) | 35.2 to 95.2 | none |
| drivers hand over to the precharge pair | 95.7 | 1.7 |
| precharge (precharge_ns) | 95.7 to 110.7 | 1.7 to 16.7 |
| TRIG rises | 111.2 | 17.2 |
| stress on WL0 (stress_ns) | 115.2 to 120.2 | 21.2 to 26.2 |
| read wait (read_ns), end | 125.25 | 31.25 |

- Gaps of 1 ns separate the writes, because the ratio drivers' RWLIN path takes about 0.4 ns to let RWL fall at tt.
  With 0.2 ns gaps the ones written after the zeros overwrote them.
- The stress starts 4 ns after TRIG. At ss_cold RWL0 rises 1.3 ns after TRIG and falls 2.3 ns after it at tap 1.
- TRIG is low for the whole precharge, more than the 5 ns that the one-shot needs.
- The settle covers three time constants of the 10 MOhm open on the storage node (about 2 fF). The weak CUT reached
  a pre-stress differential of 1030 to 1278 mV (supplies of 1.08 to 1.32 V) at every corner and setting of the
  shmoo.

## Design times

The times are the same at every corner and live in `buds/calibrate.py`, which writes them into
`calibration/codes.toml`.

| time | value (ns) |
| --- | --- |
| write_ns | 20 |
| settle_ns | 60 |
| precharge_ns | 15 |
| stress_ns | 5 |
| read_ns | 5 |

The stress was swept at ss_cold and ff_hot over 5, 10, 20 and 50 ns at codes 2, 4, 6 and 8 and taps 0 and 3, weak
and sound CUT (`BUDS_CODES=FILE signoff sim signoff/sram6t.toml rcrt --corner C --samples 0 --at code=2,4,6,8 --at
tap=0,3 --at sound=0,1 --at stress_ns=5,10,20,50 --at r_open=1e7`, with write 20, settle 60, precharge 15 and read
5 ns).

| stress (ns) | ss_cold code 4 tap 0, weak | ss_cold code 4 tap 3, weak / sound | ff_hot code 4 tap 3, weak | ff_hot BL rise, weak holding (mV) | CPU a run, weak / sound (s) |
| --- | --- | --- | --- | --- | --- |
| 5 | holds (-596) | flips / holds | flips | 12 to 26 | 12.8 / 9.4 |
| 10 | undecided (-131) | flips / holds | flips | 26 to 51 | 13.1 / 10.0 |
| 20 | undecided (-127) | flips / holds | holds (-634) | 54 to 116 | 13.8 / 9.9 |
| 50 | undecided (-162) | flips / holds | holds (-808) | 126 to 241 | 14.0 / 10.8 |

- 5 ns is the shortest stress of the sweep, and it decides the weak CUT at ss_cold. At code 4 tap 3 the CUT flips
  fully (1080 mV) and the sound CUT holds.
- At ff_hot the off precharge pair and the open charge a floating bitline. Where the weak CUT holds, BL rose by
  12 to 26 mV in 5 ns (codes 2 and 4), within the 30 mV allowed, so the pair was not changed. Longer stresses lose
  the detection at ff_hot: code 4 tap 3 flips at 5 and 10 ns and holds at 20 and 50 ns.
- The BL rise of a sound CUT is larger (67 mV in 5 ns at ss_cold, code 4 tap 3), because its own pull-up charges BL
  through the access device.
- The stress hardly moves the CPU time, which the writes and the model start-up dominate.
- The sweep ran on the working tree that became commit 678175d, whose decks it used unchanged.

## Shmoo

`make shmoo` (`python3 -m buds.calibrate --samples 0`) runs every code 0 to 8 at every tap 0 to 3 at every corner,
weak and nominal sound CUT, through `signoff sim` on the extracted netlists, so its runs are those of sign-off. It
writes `calibration/shmoo.csv` (the figures of all 360 runs and the design times they ran at) and `doc/shmoo.png`,
and prints the nominal pick. The committed table comes from `make shmoo WORKERS=6` on the tree of commit fe1e755 on
an 8-core machine: 615 s, 3,463 CPU seconds. Its figures equal, run for run, those of the first shmoo made by `make
shmoo WORKERS=4` at commit 678175d.

![shmoo](shmoo.png)

A setting is a candidate when the weak CUT flips, the nominal sound CUT holds in both passes and neither run upset a
ratio cell. The calibration runs the candidates with the sound samples of sign-off and picks each corner's setting
(`doc/calibration.md`). The plot marks the failing samples of each setting that the calibration ran.

## What failed where

- ss_cold: the chosen tap 2 has no weak-side guard, because the weak CUT is undecided at tap 1 (365 mV). The taps at
  ss_cold are 915, 968, 991 and 1054 ps, so tap 1 to tap 2 is a step of only 2.4%, against a width spread of 3.3%
  (one sigma, pulse_spread).
- Ratio upsets: ss_cold at code 1 (every tap), code 2 and 6 at tap 3 and code 7 (every tap), and sf_hot at code 1
  tap 3 and code 7 tap 3. No chosen setting or its neighbours upset a cell.
- Codes 5 to 8 flip the sound CUT at most taps, because the high BLB lifts its 0 node (What the stress does in the
  plan). Code 4 holds the nominal sound CUT at every tap and corner, so the nominal shmoo says least there, and the
  code 4 settings rest on the sample runs of the calibration.
- weak_detected_1meg (stretch): with a 1 MOhm open the CUT holds at tt (-998 mV), ss_cold (-908 mV) and sf_hot
  (-888 mV) at the settings chosen for 10 MOhm, and flips at ff_hot (`signoff run` at commit 18ca798). At
  fs_cold it flipped at code 5 tap 1 (commit 678175d) and holds (-915 mV) at code 5 tap 0, where the calibration
  moved fs_cold.

## Faults

Two planted faults in `signoff/sram6t.toml` guard the calibrated settings. Each patch changes one corner's setting in
`calibration/codes.toml`, and `signoff run` must see its row fail.

| fault | patch | must fail |
| --- | --- | --- |
| code_too_low | tt at code 3 instead of 4, where the weak CUT holds at every tap | spec:weak_detected |
| ratio_overwritten | ss_cold at code 7 tap 1, where the pulse overwrites a ratio cell | spec:ratio_upsets |

## Run time

One sound sample (both passes, short form, 31 ns each) took 8.4 CPU seconds on average over the 200 sign-off
samples (6.6 to 13.8 s), and one weak run of the full sequence (125 ns) 10.9 to 14.3 s. The rcrt bench's 210 sign-off runs took
1,795 CPU seconds of ngspice in the run above, made six at a time on an 8-core machine beside other runs.
