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
drawn or extracted yet, and there is no model yet. Each comes from the CI run of commit
c2f41b7 on a fresh clone (`.ci/run`, 2026-12-25), read from the table and run folders
that signoff leaves in `build/signoff/elvore/spec/`. The run of 64d3644, with the same
circuits and benches, gave the same table.

| row | limit | figure | corners |
|---|---|---|---|
| function_tt, function | 0 bit errors | 0 of 768 bits read | tt, ss, ff, sf, fs |
| access_time | <= 10 ns at ss, 0 and 70 C | 3.10 ns at 0 C, 3.06 ns at 70 C (2.09 ns at tt) | ss |
| read_energy | <= 6 pJ at tt | 5.73 pJ | tt |
| sa_offset_trimmed | <= 8 mV | missed: 13.42 mV (fs), 10.34 (ss), 8.94 (sf), 8.39 (ff), 4.52 (tt), worst of 20 samples | all five |
| sa_offset_untrimmed | reported | -20.3 to +31.2 mV, 800 amplifiers | all five |
| trim_headroom | >= 1 LSB | 6 LSB, smallest of 100 samples (fs) | all five |
| read_snm | >= 100 mV | 155.5 mV, worst of 100 samples a corner (sf) | all five |
| write_trip | >= 300 mV | 502.4 mV, worst of 100 samples a corner (fs) | all five |
| retention_voltage (stretch) | <= 800 mV | 310.6 mV, worst of 20 samples a corner (ss) | all five |
| standby | <= 1 uA at ff | 0.021 uA | ff |
| ctrl_bench | 0 failures | 0 | logic |
| ctrl_reset | 0 unknown outputs | 0 | logic |
| bitline differential at SAE (no row) | | 1803 mV at tt, 1634 mV at ss 0 C, so full swing | tt, ss |
| trim step (no row) | 3.2 to 4.5 mV aimed | 2.38 to 5.35 mV over 20 samples a corner, 2.64 (fs) to 5.19 mV (ff) on average | all five |

After calibration every amplifier is within 2.9 mV at the supply where it calibrated. The
offset bench then moves the supply to the other end of its range with the codes held, and
there the trim step has grown by up to 56% (fs), so sa_offset_trimmed is missed. The last
line of `signoff run` is SIGNOFF OPEN while `signoff/pending` holds rows: that one, the
model, the controller's flow and leakage, the drawn slice, and a planted fault that the
standby row does not catch.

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
minutes and ended SIGNOFF OPEN, with every failing item on `signoff/pending`. That is
twice the 30 minutes aimed at: the macro bench takes 20 to 24 minutes a corner, and the
100 offset samples about 2 minutes each six at a time.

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
