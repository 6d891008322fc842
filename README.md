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

Every figure below is schematic: the netlists carry estimated wire loads, and no block is
drawn or extracted yet. They come from the CI run of commit 0e34d2d on a clean clone
(`.ci/run` with an empty HOME, 105 minutes on 8 cores). That run ended SIGNOFF FAIL, and
not for a design reason. Three development runs of the crossings were left running beside
CI's seven jobs, memory ran out in the first minutes, and the kernel killed two runs: the
whole macro at fs and the read at ss 0 C for access_time (ngspice exit code -9). Everything
else that failed is on `signoff/pending`. The macro at fs was then run alone with
`signoff sim` on the same commit and read every bit, and the read at ss 0 C, run alone
the same way, gave 2.08 ns, as the read bench's own ss corner did in the CI run. The commits
after 0e34d2d change only documents, the crossings report and the reasons on
`signoff/pending`.

| row | limit | figure | status |
|---|---|---|---|
| function_tt, function | 0 bit errors | 0 of 896 bits at each of the five corners (fs from the run alone) | met, schematic |
| read_swing_min, read_swing_max | 60 to 300 mV | 92.6 mV (ss 0 C) to 274.1 mV (ff 70 C), table below | met, schematic |
| access_time | at most 10 ns at ss | 2.08 ns at 0 C (rerun alone, and the ss corner run), 2.00 ns at 70 C | met, schematic |
| read_energy | at most 6 pJ at tt | 7.13 pJ | missed, schematic |
| bias_startup | at most 40 ns | 19.8 ns (ff) to 36.0 ns (sf) | met, schematic |
| sa_offset_trimmed | at most 8 mV | 11.58 mV (fs sample 19); over 8 mV in 24 of the 94 samples that ran through | missed, schematic |
| trim_step_drift | at most 8% | 26.4% (fs sample 19); 15.2% as judged at tt | missed, schematic |
| trim_headroom | at least 1 LSB | 13 LSB in every sample that ran through | no figure at 6 samples, schematic |
| sa_offset_untrimmed | reported | -34.9 to +38.2 mV (ff) | no figure at 6 samples, schematic |
| read_snm | at least 100 mV | 155.5 mV (sf sample 18) | met, schematic |
| write_trip | at least 300 mV | 502.4 mV (fs sample 51) | met, schematic |
| standby | at most 1 uA at ff | 0.021 uA, in the checked standby state | met, schematic |
| retention_voltage | at most 800 mV (stretch) | 310.6 mV (ss sample 4) | met, schematic |

The planted wordline-driver fault (its 3 um pull-up left at 0.15 um) fails the standby
row, so it is caught; the bitcell pull-up fault still is not (0.515 uA at ff) and stays
listed. The offset post stopped on 6 of its 100 samples: five at ss, where WLEN still rose
in the first search cycle although the searches now start a cycle later, and fs sample 16,
in which one search never saw its decision flip.

The read at each corner, with the far-column differential at the far amplifier's own SAE:

| corner (schematic) | bl_diff_mv at SAE | dl_diff_mv at the amplifier | low bitline stops (mV below the high one) | access_ns | energy_pj | SAE pulse (ns) |
|---|---|---|---|---|---|---|
| tt 27 C | 185.8 | 72.2 | 1234 | 1.36 | 7.13 | 6.25 |
| ss 0 C | 92.6 | 30.7 | 1065 | 2.08 | 5.56 | 9.12 |
| ss 70 C | 145.4 | 56.9 | 1003 | 2.00 | 5.87 | 9.09 |
| ff 70 C | 274.1 | 114.7 | 1355 | 1.00 | 9.15 | 4.83 |
| sf 70 C | 163.5 | 60.5 | 1229 | 1.77 | 5.49 | 8.60 |
| fs 0 C | 132.1 | 51.2 | 986 | 1.73 | 5.64 | 7.41 |

The bitlines have split by 60 to 300 mV at every corner when SAE fires, and every read is
right, so the amplifiers do decide on a small swing. The wordline cut still lands 0.4 to
0.6 ns after SAE and the low bitline falls about 1 V before it stops, which is most of the
reason read energy misses its limit. Energy is judged at tt only; the other corners are
shown for comparison.

The trim over the corners, from the offset bench's 20 mismatch samples at each corner
(the step is taken at each end of the supply range between the held code and the code
eight steps across zero from it):

| corner (schematic) | samples through the post | trimmed_mv, worst | step (lsb_mv), mean over samples | drift of the step, worst | headroom, least |
|---|---|---|---|---|---|
| tt | 20 | 11.14 | 8.54 | 15.2% | 13 LSB |
| ss | 15 | 11.57 | 7.77 | 23.1% | 13 LSB |
| ff | 20 | 10.14 | 8.83 | 16.1% | 13 LSB |
| sf | 20 | 9.95 | 8.22 | 13.9% | 13 LSB |
| fs | 19 | 11.58 | 8.35 | 26.4% | 13 LSB |

The step spreads by 1.14x over the corners (7.77 to 8.83 mV), inside the 1.5x aimed, but
it is about twice the 3.2 to 4.5 mV aimed and it still follows the supply. With no
mismatch at tt the half leg alone moves the threshold by about 6.8 mV, where half a step
would be about 4 mV, so trimmed_mv starts near 7.3 mV before mismatch adds to it.

| corner (schematic) | bias startup_ns | wake_ns |
|---|---|---|
| tt | 24.9 | 24.8 |
| ss | 34.7 | 34.7 |
| ff | 19.8 | 19.8 |
| sf | 36.0 | 36.1 |
| fs | 28.1 | 28.0 |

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
d_cosim), Python 3.11 with its venv module, the SKY130A kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command, which runs the benches at every corner and
judges each figure against the specification. The decks find the kit only through
`$PDK_ROOT`: the transistor models come from signoff and the kit's logic cells from
`[spice] include` in `signoff/elvore.toml`. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on
`signoff/pending`.

The main job, the whole macro at the typical corner, and the tests:

```
make sim BENCH=macro CORNER=tt
make test
```

Both commands set up their own Python environment in `build/venv` from
`requirements.txt` (numpy, scipy, pytest) the first time they run, so nothing needs to be
installed beforehand. `make build` compiles the controller for d_cosim and checks that the generated netlists,
stimuli and offset testbench match their generators (`tools/gen_netlists.py` and
`tools/gen_offset_bench.py`). `make signoff` runs
`signoff run` on each configuration in `signoff/`, and `.ci/run` does all of this from a
fresh clone.

`make crossings` is kept out of CI. It runs each block's shortest bench once, with
mismatch off, at the corner crossings (a process corner with the supply, temperature or
passives at the other end of their range), three runs at a time, and writes the
Corner crossings report in `doc/` with every figure against its row's limit. `tools/crossings.py --only
CASE/BENCH` runs single cases again and rewrites the document from the last logs.

### Temperature step with the codes held

Two variants of the offset testbench calibrate at one temperature and run the six
searches at the other with the codes held (design review R13):
`benches/offset_cal_0c_read_70c.sp` and `benches/offset_cal_70c_read_0c.sp`, written by
`make netlists` through `tools/gen_offset_bench.py --calibrate-at 0 --read-at 70 --deck PATH`.
ngspice gives devices a new temperature only at the start of an analysis, so the searches
run in a second transient in the same process, which keeps the mismatch sample. Icarus can
run only once in a process, so the controller stays silent in that transient and the
bench's force inputs carry CAL, READY and the codes. The deck sets both temperatures
itself; give signoff the calibration temperature so that its records agree, from a
configuration that lists the deck as a bench with the offset post:

```
signoff sim CONFIG offset_cal_0c_read_70c --corner tt --at temp=0 --samples 0
```

signoff stops these runs on the warning that ngspice prints for the silent controller
("mismatched XSPICE/co-simulator input counts: 10/0") and does not run the post, so the
post is run by hand on the finished log: `SIGNOFF_DIR=RUN_FOLDER python3 -m elvore.offset`.
It prints calibration_temp_c and search_temp_c beside the usual figures.

Schematic development runs at tt and 1.8 V on the offset bench's development branch (build/off/r13_cal0_read70,
r13_cal70_read0 and, with mismatch, r13m_cal0_read70 and r13m_cal70_read0_again), each against the
plain bench at the search temperature, where the controller calibrates there (r13_same0, r13_same70,
r13m_same0, r13m_same70):

| run | codes that differ between 0 and 70 C | trimmed_mv, held / calibrated there | lsb_drift_pct, held / calibrated there |
|---|---|---|---|
| no mismatch, 0 to 70 C | none | 6.95 / 6.95 | 10.18 / 10.18 |
| no mismatch, 70 to 0 C | none | 7.57 / 7.58 | 13.60 / 14.22 |
| sample 1, 0 to 70 C | amplifier 3 (0 at 0 C, -1 at 70 C) | 10.51 / 6.34 | 10.17 / 10.45 |
| sample 1, 70 to 0 C | amplifier 3 | 9.52 / 7.01 | 16.62 / 14.66 |
| sample 2, 0 to 70 C | amplifier 1 (0 at 0 C, -1 at 70 C) | 8.53 / 6.89 | 13.40 / 13.42 |
| sample 2, 70 to 0 C | amplifier 1 | 8.25 / 7.56 | 14.43 / 14.63 |

One amplifier in each sample calibrates one code apart at the two temperatures, and the
held code then costs it up to 4.2 mV of trimmed offset at the other temperature. The
amplifiers whose codes agree read thresholds within 1.8 mV of those calibrated in place,
and the step's drift moves by up to 2 points, both within what the bench repeats under a
change of its time steps (design failure notes, Offset bench).

## CI

`.ci/run` installs its packages, builds, runs the tests and then `make signoff`, which runs
as many ngspice jobs at once as the cores and memory allow. A whole-macro run holds about
3.0 GiB, because every kit transistor carries its own copy of its device's 48 model bins,
so that is seven jobs on this 23 GiB machine, and nothing else should run beside them.
At the end CI prints each bench's time from ngspice's own accounting in the run logs
(`tools/bench_times.py`) and the CPU time of everything it started. The run of 0e34d2d:

| bench | runs | minutes in all | longest run (s) |
|---|---|---|---|
| offset | 100 | 499.5 | 403 |
| macro | 4 (fs killed, see Results) | 155.2 | 2573 |
| read | 6 (ss 0 C killed) | 32.8 | 385 |
| bias | 5 | 13.4 | 171 |
| wtrip, drv, snm | 1,100 | 8.7 | 2 |
| standby, and its two fault reruns | 3 | 6.4 | 130 |
| all | 1,218 | 716.0 | |

CI's CPU time came to 714 minutes and its wall time to 105 minutes on 8 cores. With the
two killed runs added (about 45 minutes), a complete run needs about 760 CPU-minutes,
nearly four times the budget of about 200 that would let a 2-core machine finish within
two hours. The 100 offset samples take two thirds of it at about 5 minutes each, and the
five whole-macro runs about 40 minutes each with seven jobs sharing memory. Neither could
be cut without moving a figure (design failure notes, Offset bench), so `ci_time` is on
`signoff/pending`.

## Layout of the repository

| folder | content |
|---|---|
| cells | leaf cells, one hand-written subcircuit each |
| netlist | column slice (hand-written); array, core, controller wrapper and macro (generated) |
| rtl | calibration controller and its d_cosim wrapper |
| benches | ngspice decks run by signoff, their generated stimuli, and development decks in dev/ |
| elvore | measurement code and bench posts (Python) |
| tools | bitcell sizing script, netlist and offset testbench generators, crossings runner, CI time table |
| tests | pytest tests, controller benches, planted faults, and test inputs in cases/ |
| doc | design review table, design failures and the generated crossings report |
