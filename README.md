# Elvore

Elvore is a 256-bit static RAM macro (32 words of 8 bits) on SKY130 for the always-on
domain of a power-management chip. It keeps trim and configuration words through sleep,
so its standby current must stay below 1 uA at the hot corner. Every bit has a StrongARM
sense amplifier with a 5-bit sign-magnitude trim, and at power-up a small controller
cancels each amplifier's offset by successive approximation, all eight at once. The core
is 6T cells in a 16 x 16 array with nfet_01v8 and pfet_01v8 only, for 1.62 to 1.98 V and
0 to 70 C.

```
 CLK CEN WEN A[4:0] D[7:0]                                    RST_N
  |    |   |    |      |                                        |
 +v----v---v----v------v-+  PCH_N WLEN SAE WE SEL0 SEL1   +-----v------+
 | input latches x16     |------------------------------->| elvore_cal |  VDDC
 | timing, replica BL    |<-- CAL ------------------------| SAR, on the |--> READY
 +----+------------------+                                | falling edge|
      | A[4:1]                                            +--^------+--+
 +----v------+ WL[15:0] +-----------------------------+      |      | TRIM[39:0]
 | predec x2 |--------->| array: 16 x 16 bitcells     |      |      |
 | wldrv x16 |          | row r, columns 2b and 2b+1  |      |      |
 +-----------+          | hold bit b of words 2r, 2r+1|      |      |
                        +--------------+--------------+      |      |
                                       | BL/BLB x16          |      |
                        +--------------v--------------+      |      |
                        | colslice x8: precharge and  |------+      |
                        | equalize x2, 2:1 mux, write |<------------+
                        | driver, trimmed amplifier,  |--> Q[7:0]
                        | output latch                |
                        +-----------------------------+
```

## Results

Every figure below comes from the schematic netlists with estimated wire loads; no block is
drawn or extracted yet, and there is no model yet. The rows that the small-swing read and
the biased amplifier touch come from single-bench runs (`signoff sim signoff/elvore.toml
BENCH --corner C`) of the circuits of commit ede5736 (the offset bench as of 08afc8f), with the run folder named in each
row. CI on a clean clone has not been run on this commit; the other rows are from the CI
run of c2f41b7 and predate the rework.

| row | limit | figure | run |
|---|---|---|---|
| function (read bench) | every read right, Q at its level | all 16 bits of both timed reads at every corner | read, five corners |
| read_swing_min, read_swing_max | 60 to 300 mV | 92.6 (ss 0 C) to 274 mV (ff 70 C), table below | read, five corners |
| access_time | <= 10 ns at ss | 2.08 ns (0 C), 2.00 ns (70 C), 1.36 ns at tt | read, ss and tt |
| read_energy | <= 6 pJ at tt | missed: 7.13 pJ at tt | read, tt 27 C |
| bias_startup | <= 40 ns | 19.8 (ff) to 36.0 ns (sf), table below | bias, five corners |
| trim step (amplifier alone) | 3.2 to 4.5 mV aimed | 5.19 to 7.29 mV over the corners and supply ends, 1.40x | sa_step development bench |
| trim_step_drift | <= 8% | missed: 10.2% at tt (offset bench, one sample); -13.7% (sf) to +20.3% (fs) on one amplifier | offset, tt; sa_step development bench |
| sa_offset_trimmed | <= 8 mV | missed: 8.68 mV at tt (one sample), 7.2 mV with no mismatch | offset, tt |
| function_tt, function (whole macro) | 0 bit errors | 0 of 768 bits at tt, ss, sf and fs (build/me/macro_tt3, macro_ss2, macro_sf, macro_fs); missed at ff, 3 bits in the last read (build/me/macro_ff) | macro |
| read_snm, write_trip, retention, standby | | unchanged cells; CI run of c2f41b7: 155.5 mV, 502.4 mV, 310.6 mV, 0.021 uA | CI of c2f41b7 |

Swing at the far amplifier's own SAE and the read at each corner (schematic):

| corner | bl_diff_mv at SAE | dl_diff_mv at the amplifier | low bitline stops at (mV below) | access_ns | energy_pj | SAE pulse (ns) |
|---|---|---|---|---|---|---|
| tt 27 C | 185.8 | 72.2 | 1234 | 1.36 | 7.13 | 6.25 |
| ss 0 C | 92.6 | 30.7 | 1065 | 2.08 | 5.56 | 9.12 |
| ss 70 C | 145 | 56.9 | 1000 | 2.00 | 5.87 | 9.09 |
| ff 0 C | 248 | 98.4 | 1420 | 0.955 | 8.88 | 4.43 |
| ff 70 C | 274.1 | 115 | 1355 | 0.999 | 9.15 | 4.83 |
| sf 0 C | 110 | 36.7 | 1290 | 1.86 | 4.97 | 8.85 |
| sf 70 C | 163.5 | 60.5 | 1230 | 1.77 | 5.49 | 8.60 |
| fs 0 C | 132.1 | 51.2 | 986 | 1.73 | 5.64 | 7.41 |
| fs 70 C | 165 | 71.3 | 920 | 1.72 | 5.93 | 7.58 |

The tt row is from build/me/read_tt2 and the others from build/me/read5_CORNER, each
run of the read bench alone. The bitlines split by 60 to 300 mV at every corner when SAE
fires, and every read is right, so the amplifiers do decide on a small swing. The
wordline cut still lands 0.4 to 0.6 ns after SAE and the low bitline falls about 1 V
before it stops, which is most of the reason read energy misses its limit.

The offset bench ran two mismatch samples at tt (build/me/off_tt_s2b). Sample 2 ran
through: trimmed_mv 8.68 mV, a step of 7.1 to 8.6 mV that drifts by 10.2% between
1.62 and 1.98 V, 14 LSB of headroom and raw offsets of -17.8 to +13.5 mV. Sample 1
stops in the post on a search whose decisions are not monotonic, so sa_offset_trimmed,
trim_headroom, sa_offset_untrimmed and trim_step_drift are on `signoff/pending`.

| corner | startup_ns | wake_ns | reference (uA) |
|---|---|---|---|
| tt | 24.9 | 24.8 | 3.61 |
| ss | 34.7 | 34.7 | 2.07 |
| ff | 19.8 | 19.8 | 5.36 |
| sf | 36.0 | 36.1 | 2.11 |
| fs | 28.1 | 28.0 | 2.64 |

The bias figures come from the bias bench run alone at each corner on the same bias
cell and amplifier (build/me/bias_CORNER).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | array and periphery |
| VDDC | supply | controller, at the same voltage, kept apart so its leakage is reported alone |
| CLK | input | 10 MHz clock, stopped low in standby |
| CEN, WEN | input | active-low enable and write, captured at the clock rise |
| A[4:0] | input | A[4:1] the row, A[0] the word of the row's column pair |
| D[7:0] | input | write data |
| Q[7:0] | output | read data, held until the next read |
| RST_N | input | low clears the trim codes and READY; calibration starts when it rises |
| READY | output | high once all eight codes are held |

## Operation

While CLK is low the bitlines are precharged and equalized, every wordline is low and
the input latches are transparent. The latches close at the clock rise and precharge
turns off. A read raises the addressed wordline, and beside the wordline drivers a copy
of one driver raises a replica wordline over twelve bitcell stacks that discharge a
replica bitline. When that bitline has fallen, SAE fires and, in the same stage, WLEN
falls, so the far bitline pair has split by 60 to 300 mV when the amplifiers fire and
the read's wordline turns off right after. The amplifier decides on that small swing
because its offset has been trimmed out. SAE is a pulse of 5 to 9 ns, after which the
amplifier returns to precharge while the output latch holds Q. A write drives the
selected column pair through the mux for the whole high phase. At the clock fall the
wordline and write drivers turn off first, then precharge returns, and only then do the
input latches reopen, so an input that changes just after the clock rise cannot reach
the cycle in progress. The benches change every input 1 ns after the clock rise; setup
and hold times are not characterised yet.

The amplifier tails are biased from one bias cell, which is on while CEN is low or
READY is low and off in standby. It needs up to 36 ns to settle from the off state
(bias bench, sf), so after standby CEN must be low for at least 40 ns before the clock
rise of the first read. The benches lower CEN 1 ns after a clock rise, 99 ns ahead.

After RST_N rises the controller holds CAL high for five cycles. A CAL cycle is a read
with every wordline and the write drivers held off, whatever CEN and WEN are, so each
amplifier fires on its own precharged, floating inputs. The first decision, at code
zero, sets each sign; the next four set the magnitude bits from the MSB. The controller
samples Q and moves CAL and TRIM only on the falling clock edge, while precharge holds
the inputs. It then holds the codes, turns on the half-LSB centring legs and raises
READY. The user must keep the clock running for eight cycles after RST_N rises, with
RST_N itself held low over at least one falling clock edge.

## Set-up

The project needs ngspice 45, Icarus Verilog 13 built with libvvp (for ngspice's
d_cosim), Python 3.11 with numpy, scipy and pytest (`requirements.txt`), the SKY130A kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which runs the benches
at every corner and judges each figure against the specification. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on
`signoff/pending`.

The main job, the whole macro at the typical corner, and the tests:

```
make sim BENCH=macro CORNER=tt
make test
```

`make build` compiles the controller for d_cosim and checks that the generated netlists,
stimuli and offset testbench match their generators (`tools/gen_netlists.py` and
`tools/gen_offset_bench.py`). `make signoff` runs
`signoff run` on each configuration in `signoff/`, and `.ci/run` does all of this from a
fresh clone.

## CI

`.ci/run` installs its packages, builds, runs the tests and then `make signoff`, which runs
as many ngspice jobs at once as the cores and memory allow (a whole-macro run takes about
3.3 GB, so six on this 24 GB machine). On 8 cores the run of commit c2f41b7 took 62
minutes and ended SIGNOFF OPEN. With every trim leg a unit instance an offset sample now
takes about 5 minutes alone instead of 84 s, so the 100 offset samples alone come to
about 500 CPU-minutes and CI is expected to take about two hours on 8 cores. That is
listed on `signoff/pending` with the bench's time.

## Layout of the repository

| folder | content |
|---|---|
| cells | leaf cells, one hand-written subcircuit each |
| netlist | column slice (hand-written); array, core, controller wrapper and macro (generated) |
| rtl | calibration controller and its d_cosim wrapper |
| benches | ngspice decks run by signoff, their generated stimuli, and development decks in dev/ |
| elvore | measurement code and bench posts (Python) |
| tools | bitcell sizing script, netlist and offset testbench generators |
| tests | pytest tests, controller benches, planted faults, and test inputs in cases/ |
| doc | design review table and design failures |
