Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through
it, and a second review added cases S1 to S4. A review of the first landing added L1 to
L11, and each has a row here; L10 is still open. Each row gives the failing case, its
severity, what was done about it, and the test or run that covers it. A row whose cover
is a later part says so, and that part is on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The kit's sf section has fast NMOS and slow PMOS, so read checks at fs and write checks at sf land on the benign skews.
     - High
     - sf (70 C) is the read-stability corner and fs (0 C) the write corner. The sizing script reads each corner's skew from an Idsat sweep instead of trusting the name.
     - tests/test_sizing.py (skew of tt, sf and fs); snm at sf and wtrip at fs in every CI run; the crossings snm at sf 0 C and wtrip at fs 70 C, run once outside CI
   * - R2
     - Nominal ratioed sizing ignores mismatch, and the worst of 100 samples loses 65 to 100 mV of read margin.
     - High
     - tools/size_bitcell.py solves both conditions with the access and pull-down devices shifted by 3 sigma of the kit's threshold mismatch.
     - snm and wtrip, 100 samples at five corners in CI; tests/test_sizing.py checks 55 mV sigma at 0.42/0.15 um
   * - R3
     - A two's-complement SAR starts at the end of the range and leaves about a quarter of the amplifiers with more than 8 mV.
     - High
     - Sign-magnitude trim: the sign is decided at code zero, then the magnitude bits from the MSB.
     - macro bench (calibration before every read); ctrl_tb cases at +-1, +-5 and +-15 LSB (listed on signoff/pending until it lands)
   * - R4
     - One-sided SAR residual, leg mismatch and calibration-to-read error add up to 8.5 mV.
     - High
     - One leg switches at zero (sign-magnitude), a half-LSB leg centres the residual once the codes are held, and the LSB is kept between 3.2 and 4.5 mV.
     - offset bench, 20 samples at five corners
   * - R5
     - A controller clocked on the rising edge moves TRIM while the amplifier fires.
     - High
     - The controller reads Q and moves CAL and TRIM on the falling edge, and every d_cosim bridge delay is set.
     - offset bench prints each SAR code beside the best static code; ctrl_tb checks that TRIM never moves while CLK is high
   * - R6
     - A constant-current bitline model misses by 30 to 50%.
     - Medium
     - Not built yet. The model will integrate C dV/dt = I(V_WL, V_BL) from block sweeps.
     - model bench (listed on signoff/pending)
   * - R7
     - An open chain off CLK cannot hold a small swing at the skewed corners.
     - Medium
     - SAE now follows a replica bitline rather than an open chain (L1), so the swing at SAE tracks cell current over the corners. The upper target is no longer withdrawn: 60 to 300 mV at every corner.
     - read bench at the five corners, rows read_swing_min and read_swing_max; the crossings at fs 0 C and sf 70 C are listed
   * - R8
     - Offset rows tied to the senseamp cell lose their value once colslice is drawn.
     - Low
     - The offset rows name no cell, and the offset bench holds eight colslices.
     - the first run on the drawn slice (later step)
   * - R9
     - The write-trip sweep can settle on the metastable point and report a crossing at VDD.
     - High
     - Forced start state with Q high, then a bitline ramp. The post fails unless the start state holds and exactly one crossing lies inside the sweep.
     - tests/test_wtrip.py: crossing at the first point, no crossing, a truncated sweep, a lost start state and two crossings all fail
   * - R10
     - A linear offset sweep takes 3 to 13 minutes a run.
     - Medium
     - The offset search is a bisection with a fixed count, and drv bisects VDD. Each bench sets its minutes. With every trim leg a unit instance and the searches at the macro's 100 ns clock, an offset sample takes about 230 s alone even with its searches cut to six, against its 60 s budget, so the bench's time is listed.
     - CI wall time in the README
   * - R11
     - The trim step's size and sign move with the leg's regime and the corner.
     - High
     - The legs are now current legs beside the input pair under a biased tail (L3, L4), so the step follows the tail current rather than the supply. In the CI run of dc7353f the offset bench gave a mean step of 7.74 mV (ss) to 8.84 mV (ff), 1.14x over the corners and inside the 1.5x aim, with the right sign in every sample that ran through. The step is about twice the 3.2 to 4.5 mV aimed and still drifts with the supply (L4).
     - offset bench prints lsb_mv at each corner, from the held code and the code eight steps across zero at both supply ends
   * - R12
     - The first SAR decision reads a Q that no CAL cycle fired.
     - High
     - The Sign state follows the first CAL cycle, so the first sample of Q comes from a cycle that fired with CAL latched.
     - macro and offset benches; ctrl_tb (listed)
   * - R13
     - The trim drifts with temperature after calibration at power-up.
     - Medium
     - Two variants of the offset testbench calibrate at one temperature and search at the other in a second transient of the same run, with the codes held. With no mismatch at tt the codes agree and trimmed_mv is 6.95 mV (0 to 70 C) and 7.57 mV (70 to 0 C). In mismatch samples one amplifier can calibrate one code apart at the two temperatures, and the held code then reaches 10.51 mV (development runs). signoff stops these runs on ngspice's warning for the controller that stays silent in the second transient, so their figures come from the offset post run on the finished logs. Recalibration in idle cycles is still the first mode to add, so the case stays open.
     - Corner crossings report; crossings on signoff/pending
   * - R14
     - An asynchronous reset release can split the controller's registers.
     - Medium
     - Reset is asserted at once and released through two flops on the controller's clock edge.
     - ctrl_reset and ctrl_tb (listed)
   * - R15
     - pfets at L = 0.15 um in the periphery leak about 1 uA at ff 70 C.
     - High
     - Every pfet that is off in standby has L of 0.25 um or more. The ones at 0.15 um (precharge, equalize, amplifier precharge) are on in standby.
     - standby bench at ff. The planted bitcell pull-up fault raises standby only to 0.515 uA, under the limit, so it is not caught (listed). The planted wordline-driver pull-up fault is caught (L8)
   * - R16
     - Benches can miss what the rows name: a source on the amplifier inputs, a stale output latch, column stripes instead of a checkerboard, DL left low after a write.
     - High
     - The offset differential is applied to floating precharged inputs. Every timed read toggles Q. The checkerboard is physical. One mux side is always on, and the wordline falls before precharge returns.
     - macro, read and offset benches
   * - S1
     - Codes set at one supply and temperature leave more than 8 mV once the supply moves, and a bench that calibrates and measures at one point cannot see it.
     - High
     - The offset bench keeps the codes, moves the supply to both ends of its range after READY and searches again; trimmed_mv is the worst of the three. In the first landing every amplifier was within 2.9 mV where it was calibrated, but the step moved by 15% (tt) to 56% (fs) and trimmed_mv reached 13.42 mV. With the biased tail (L4) the step still drifts by up to 24.9% (fs, CI run of dc7353f), so the case stays open. The temperature half is in R13.
     - offset bench; crossings run for temperature (listed)
   * - S2
     - Input latches that reopen at clock fall while the wordline is still high let a write reach the next address.
     - High
     - LCLK falls only after WLEN and WE are low, through a delayed idle signal in the timing block.
     - macro bench: inputs change 1 ns after the clock rise, and in the distinct-word pass each write is followed by a read of the other word of its row
   * - S3
     - The checkerboard is blind to A[4:2] and to swapped data wires, since every word is all zeros or all ones.
     - High
     - The macro bench adds a pass of distinct words (w in the low five bits, the complement of w[2:0] in the top three). An aliased address shows when an even word's partner, read before its own write, no longer holds the complement. The odd words are read once more at the end of the pass, so every word's distinct value is read and every data bit is seen at both levels.
     - macro bench, counted in bit_errors
   * - S4
     - Calibration with CEN held high never fires the amplifiers, and with WEN low it writes.
     - High
     - A latched CAL makes the cycle active whatever CEN is, keeps WE and every wordline low, and fires SAE from the chain that starts before the CAL gating of WLEN.
     - macro, read and standby benches calibrate with CEN high and WEN low
   * - L1
     - Reads were full swing (1634 mV at SAE at ss 0 C, 1803 mV at tt), so the calibrated amplifier played no part, and the wordline stayed on for the whole high phase.
     - High
     - SAE fires from a replica bitline under a copy of the wordline driver, placed beside the wordline drivers, so it waits for cell current as the far bitline does. A read's wordline falls once SAE has fired, through an inverter beside the SAE driver and a latch that holds the cut. Writes keep the whole high phase. The column mux stays open at SAE, because the mux and the amplifier's input gates low-pass the bitline, so DL carries only a quarter to a third of the bitline differential at SAE and keeps following it while the amplifier decides.
     - read bench at the five corners, with the project rows read_swing_min and read_swing_max on bl_diff_mv; bl_stop_mv shows where the bitlines stop
   * - L2
     - Read energy had 4.5% margin on the schematic, with full-swing bitlines and fixed gate loads on X and Y.
     - High
     - The wordline cut of L1, no load on X and Y, and an SAE pulse that returns the amplifier to precharge once the output latch holds. The cut still lands 0.4 to 0.6 ns after SAE, so the low bitline stops near 0.6 V rather than near the swing at SAE, and the biased amplifiers' firing and precharge cost about 2.3 pC a read. Read energy came to 7.13 pJ at tt, over its limit, after three attempts, so the case stays open and read_energy is listed.
     - read bench energy_pj at tt (schematic); the extracted figure comes with the drawn slice (listed)
   * - L3
     - The trim legs were gate capacitors on X and Y, not the specified current legs.
     - High
     - Current legs from X or Y to the tail node, 16-8-4-2 units and one unit for the half step on each side (one LSB is two units), gated by decoded static lines, sign picking the side. The step is not uniform near zero: at tt with no mismatch the half leg alone moves the threshold by about 6.8 mV, where half a step is about 4 mV, so trimmed_mv is 7.35 mV even without mismatch.
     - offset bench; the layout review comes with the drawn slice (listed)
   * - L4
     - The trim step followed the supply, so codes held at one supply end missed at the other (13.42 mV at fs).
     - High
     - The tail is a current source under the SAE switch, biased from a bias cell that is off in standby. Three attempts are recorded in the failure notes. The plain reference that stands starts in time but lets the step drift by up to 24.9% over the supply (fs, CI run of dc7353f), so trimmed_mv reaches 11.14 mV (tt), and a beta multiplier that held the drift within 5% did not start within 40 ns and cost too much read energy. trim_step_drift and sa_offset_trimmed stay listed.
     - offset bench (codes held, both supply ends) prints lsb_drift_pct and lsb_mv; bias bench at the five corners with the project row bias_startup; temperature stays with R13 (listed)
   * - L5
     - An ideal element drove every trim line in the offset bench, and SAE came from a source, not from the timing cell.
     - High
     - The bench copy of the controller wrapper puts XSPICE OR gates ahead of the DAC bridges, so the product's kit buffers drive the lines, and PCH_N and SAE come from the timing cell. The differential is read as SAE leaves the ground, ahead of the latch's kickback. The post checks every line's level and fails a cycle with SAE late, a reading after SAE's midpoint or a wordline enable high.
     - offset bench; tests/test_offset.py (wrong line, late SAE, missing reading, wordline, truncated and garbled logs)
   * - L6
     - Mismatch of the multi-finger trim legs and loads was understated.
     - High
     - Every leg is built from separate unit instances of 0.42/0.5 um, each with its own mismatch draw, and there are no fixed loads.
     - offset bench, 20 samples a corner
   * - L7
     - The standby bench saved only the supply currents, so it could pass on a macro that was not in standby, and it took its figure while the current was still falling (33.9% between its two windows at tt).
     - High
     - The bench measures all 16 wordlines, PCH_N, SAE, VBN, WE, CLK and READY over a window from 6.9 to 7.4 us, 6 us after the clock stops, and compares the current over the window's first and last 100 ns. idd_ua is printed only when every one of those nets but READY stays below 10% of the supply, READY stays above 90%, the two ends agree within 2% and the run has reached the window's end. Otherwise the bench prints each condition and no idd_ua. The window sits late because SAE's fall leaves each amplifier's tail node about 0.1 V below ground and only leakage brings it back, which takes microseconds.
     - standby bench: 0.0071 uA at tt and 0.0208 uA at ff (development runs build/states/final_tt and final_ff), and no idd_ua with CEN lowered in standby (build/states/copies/neg_cen_tt) or with the clock restarted and CEN low in the window, which ran write cycles (build/states/copies/neg_read_tt)
   * - L8
     - The one planted circuit fault, the bitcell pull-ups at 0.15 um, is not caught, because an off 0.42 um wide pfet leaks only about 2 nA at ff 70 C.
     - Medium
     - A second fault leaves the 3 um output pull-up of the wordline driver at 0.15 um. It is off in standby in all 16 drivers and raises standby from 0.021 to 1.25 uA at ff, so the standby row fails. The bitcell fault stays as a listed miss.
     - [[fault]] wldrv_pullup_length, development run of a patched copy at ff (build/states/copies/fault_ff)
   * - L9
     - The read, macro, standby and offset decks, the offset generator and the sizing script named the kit by an absolute path.
     - Medium
     - The kit's logic-cell library comes from ``[spice] include`` in signoff/elvore.toml with ``$PDK_ROOT``, so no deck includes it. The sizing script writes ``$PDK_ROOT`` into its decks for ngspice to expand and stops with a message when the variable is not set. No deck, script or Makefile names the kit's folder.
     - CI on a clean clone; tests/test_kit_path.py
   * - L10
     - CI ran at twice its aim, and past its limit on a machine with 2 cores.
     - High
     - A whole-macro run holds about 3.0 GiB because every kit transistor gets its own copy of the 48 model bins of its device (about 0.78 MB a transistor, 3,500 of them in the macro), so memory allows seven jobs on 23 GiB. ngspice's accounting now goes into every run log, tools/bench_times.py sums it per bench, and .ci/run prints that table and its own CPU total. The offset bench was not made cheaper: xtrtol=7 cut its analysis by a third but changed calibration codes, and any change of its time steps moves its thresholds by up to 2.6 mV, more than it resolves. CI stays over its budget (figures in the README) and the item is listed as ci_time.
     - .ci/run's time table and CPU total; signoff/pending
   * - L11
     - The read bench sampled the shared SAE net, checked Q for one crossing only and did not require READY.
     - Medium
     - bl_diff_mv is taken at the far amplifier's own SAE, each Q is checked at its final level after each read, READY must have risen before the timed reads, and every figure reads as failed unless all three hold.
     - read bench
