# Design failures

Each entry is a failure met while the macro was built, with its cause and its fix.

## Controller and co-simulation

**Co-simulation stalled when the trim codes first moved.** The controller's 40-bit trim port stopped the ngspice d_cosim link to Icarus at the first edge that changed it, with ngspice spinning at full load. Ports of 32 bits or fewer work. Fix: rtl/elvore_cal_cosim.sv carries the codes on two 20-bit ports, and the build compiles it as the top.

**Trim bits landed on the wrong amplifiers.** d_cosim lists each vector port MSB first, so a netlist that listed q[0] and trim[0] first crossed the bits. Fix: tools/gen_netlists.py lists the vectors MSB first; a static test with amplifiers 0 to 3 deciding 1 gave sign bits on TRIM4, TRIM9, TRIM14 and TRIM19 only.

**A second transient in one session hangs.** After `reset`, the next `tran` waits on the Icarus side ("This VVP simulation has already run and can not be reused"). Each bench that holds the controller therefore runs one transient, and the offset bench pauses it with `stop when` and `resume` to change its inputs.

**The controller never left reset.** Its flops reset on a falling edge of RST_N or, while RST_N is low, on a falling clock edge. A bench whose RST_N was low from time zero and rose before the first falling clock edge left every state unknown, so CAL never rose. Fix in the benches: RST_N is held low over at least one falling clock edge, and the README states this for users.

**The built controller was overwritten.** A development command compiled the bare controller to the file that the co-simulation loads, whose top then had no outputs ("mismatched XSPICE/co-simulator output counts: 42/0"). Fix: the co-simulated build has a name of its own, build/rtl/elvore_cal_cosim.vvp, and `make build` always rebuilds it.

## Bitcell

**Read condition too loose.** With the 3-sigma read bump only 100 mV under the inverter trip point, the sizing script picked a 0.50/0.15 um pull-down. At sf over 100 samples the worst read SNM was 91.4 mV, with 3 samples under 100 mV. Fix: the script asks for a 200 mV gap, because the largest square takes a little over half of the bump-to-trip gap. It now picks 0.64/0.15 um, whose worst sf sample is 155.5 mV.

**Read condition taken against the wrong trip point.** A half cell whose access device is on from a bitline at VDD trips about 0.1 V higher than the bare inverter, so against it the read condition accepted the 0.42 um minimum pull-down at every corner (about 159 mV nominal SNM at sf). Fix: both conditions use the bare inverter's switching point, with the opposite pull-down shifted 3 sigma strong.

**Butterflies with extra middle crossings.** At ss, and at sf with narrow pull-downs, both half-curves follow one line of slope -1 near the metastable point and cross three times there, so the first SNM post refused those butterflies. Fix: gaps under 1 mV count as touching, and the lobes are taken outside the outermost crossings. The result agrees with a brute-force square search to 0.6 mV at sf.

**The planted pull-up fault was not caught.** The fault leaves both pull-ups of every cell at 0.15 um. It was planted on the belief that each off pull-up would then leak about 13 nA at ff and 70 C, scaled from 32 nA for a 1 um wide device, and so push the standby row over 1 uA. In the CI run of 64d3644 it raised standby only from 0.021 to 0.515 uA, about 2 nA a cell. An operating point of single devices at ff, 1.98 V and 70 C agrees: a 0.42/0.15 um pfet that is off leaks 1.96 nA, where a 1/0.15 um one leaks 31.9 nA, so the narrow device leaks seven times less per micron. The design keeps its 0.25 um pull-ups; the fault stays in as a listed miss.

## Sense amplifier

**The output latch loaded the amplifier by its stored state.** The first NAND SR latch hung its gates on OUT and OUTB, so the previous read set which side carried more capacitance. The offset bench found the threshold at +25.5 mV after Q = 0 and -27.6 mV after Q = 1 (tt, code 0). Fix: OUT and OUTB each drive a small inverter, and a NOR SR latch follows; the threshold is -0.5 mV from either state.

**The first trim legs had the wrong sign.** Legs of 0.42/1.0 um from X and Y to the tail acted through their switched channel charge, not their current: code +1 moved the threshold by -7.1 mV at tt, and the step ran from 2.6 mV (fs) to 5.1 mV (ff). Fix: each leg is now an NMOS gate capacitor on X or Y whose channel sits on a static decode line, so only the switched capacitance acts and the sign holds at every corner.

**The decode lines gave an offset of their own.** Lines driven straight from NAND2 gates had a pull-up strength that followed T4, bounced by up to 310 mV as X and Y fell, and gave 6.8 mV of offset at code 0 that followed T4 alone. Fix: every line ends in an inverter; code 0 now sits at 0.17 mV.

**The trim step followed the supply (attempt 1, first cut of ce9353e).** The codes held at one supply missed at the other (13.42 mV at fs in the CI run of c2f41b7), because the switched-capacitance legs act through the input pair's I/gm and the pair's overdrive followed the supply. The first cut replaced them with current legs beside the pair and a tail source of 12/0.5 um under the SAE switch, biased from a beta multiplier with a poly resistor. The source's drain node sat above the switch and had to be pulled down before any current flowed, so the amplifier took 1.54 ns to decide at tt and 1.62 V (amplifier step bench) and never decided within the 1.5 ns SAE pulse of the read bench. The bias took 300 ns to start, because a 100 um2 decoupling gate and the eight 12/0.5 tail gates sat on its loop node. With a longer SAE pulse borrowed from the reworked timing cell, four samples of the offset bench at tt gave a step drift of 4.0 to 9.0% and trimmed_mv of 3.97 to 6.63 mV (development runs, not in CI).

**The trim step followed the supply (attempt 2).** The SAE switch now sits over a short 3.6/0.15 um tail source, so the decision at 60 mV takes 0.35 to 0.41 ns at 1.62 V. The bias became a plain long pfet into a long diode, with no loop and no start-up circuit, on the view that the step would hardly move with the tail current. It does: the reference follows (VDD - Vt)^2, the tail runs 307 uA at 1.62 V and 681 uA at 1.98 V (tt), and the step on one die drifts by +8.4% (tt), +12.8% (ss), 0% (ff), -13.7% (sf) and +20.3% (fs) between the supply ends (amplifier step bench, benches/dev/sa_step.sp, one run a corner). The bias starts in 20 to 36 ns at every corner. This is the design that stands, so trim_step_drift stays on signoff/pending.

**The trim step followed the supply (attempt 3).** A beta multiplier with the kit's high-resistance poly (K = 4, 0.42/4 um nfets, 73 kOhm) under the attempt-2 amplifier keeps the tail at 271 to 302 uA over the supply at fs, and the step's drift falls to 0% at fs, +0.5% at ss and -5.0% at sf (amplifier step bench). It fails elsewhere. Its five long gates and the eight tails charge from about 4 uA, so VBN was still 11% low 52 ns after enable at ss, against the 40 ns start-up row. Its two branches draw 8 to 12 uA, 1.4 to 2.2 pJ a cycle at 10 MHz, where the plain source draws 3.6 uA. Three variants did not close it. Larger mirror pfets for a faster start overshot VBN by 40% at ff. A short 0.42/1 um diode with 30 kOhm lowered the tail to 70 to 95 uA, slowed the decision to 1.2 ns and let the step drift by -9% at sf, and with its 14 uA the read bench gave 7.63 pJ at tt. A supply-independent reference that starts within 40 ns on a microampere or two is the open item.

**The MSB leg switched less than eight LSBs.** With 0.84 um pull-ups on the decode lines, the falling tail pulled the leg gates down through their overlap, so the MSB line of eight units sagged. The step came out at 1.0 mV with the MSB at 0.66 of an LSB, and the step fell as the tail current rose. The line pull-ups now take 4 um for each unit on the line.

**The amplifier step bench searched one side only.** ngspice reads `c ? -x : 0` as `c ? x : 0`, so for a negative input the deck raised INP instead of lowering INN, and every search point was positive. The sources now use min() and max().

## Bias cell

**The bias bench counted the standby reads.** Its read figures counted crossings from time zero, while the reads in standby never resolve, and with a 0.5 ns step limit amplifier 0 resolved 30 mV the wrong way. The bench now takes each figure in its own window with a 50 ps step limit, and start-up is the last exit from the 1% band rather than the first crossing.

## Offset bench

**The offset bench took five minutes a sample.** A sample ran 46 cycles of 100 ns on 2329 transistors, and four fifths of the time went into evaluating them. Each amplifier carried its trim legs as 62 unit devices and its fixed load as 16, and the 40 kit OR gates that override the codes added 240 more. Fix: each leg and each load is now one multi-finger device of the same finger geometry, the override is a behavioural max() through 1 kOhm, the bench uses KLU, and the searches run at 25 MHz with the read timing kept and 33 bisection steps in place of 36. With mismatch off at tt, the old deck gave the same thresholds with either form of the amplifier, to 0.01 mV. A sample now takes 84 s alone (`offset --corner tt --samples 0`) and 20 samples take 8 min 9 s six at a time (`offset --corner tt -j 6`), still over the 60 s budget. Note that the kit draws one mismatch value per device and scales its narrow-width factor by the total width, so a multi-finger leg spreads about 1.5x less than the same fingers drawn apart.

**ngspice's device bypass moved the thresholds.** `.options bypass=1` cut the offset bench's analysis time by 11% but moved the untrimmed threshold from -0.451 to -0.380 mV and the LSB from 4.053 to 4.000 mV (tt, mismatch off), so the benches leave it off. Gear integration took a third longer than the trapezoidal rule.

**The offset searches ran before the tail bias had settled.** The bias cell is off while CEN and READY are both high, and the first rework of the bench raised READY with CEN high, so the searches began during the bias's start-up. CEN now falls before READY rises. After a supply step of 8 ns VBN also settles slowly: with 20 ns of wait the thresholds at 1.62 V came out 6.5 to 10.4 mV off, with a sign that followed the code. The bench now waits 300 ns after each supply move and runs its searches at the macro's 100 ns clock, and the post fails a cycle whose VBN is not within 1% of the cycle before.

**An offset sample took about five minutes, and CI ran out of time.** With every trim leg a unit instance a sample took 5 to 7 minutes alone, and the 100 samples that the offset rows ask for (20 at each corner) kept CI from finishing within its two hours. An earlier note put a minute of that into netlist expansion; measured again on a copy of a sample's deck, set-up takes about 5 s, the nine calibration cycles about 35 s and each 100 ns search cycle 3 to 4 s, on 1745 kit devices. Fix: the differential is read as SAE leaves the ground (at a tenth of the supply) rather than at its midpoint, where the latch already kicks back onto the bitlines and the reading moved by 0.2 to 0.4 mV from cycle to cycle. With that steady reading the unrecorded first cycle of each search went. The windows were tightened from what the earlier searches found, and the searches were cut from ten to six: code zero and the held code at the calibration supply, then at each end of the supply range the held code and the code eight steps across zero from it, which gives that end's step. The searches one code either side of the held code went with it, so the bench no longer shows whether the SAR's code is the best static one. A sample takes about 230 s alone at tt (development run), still over the 60 s budget, and `make signoff` runs seven jobs at once, which memory allows with a whole-macro run at about 3.0 GiB. bypass=1 cut the time by 35% but moved thresholds by up to 2.8 mV, and trtol at 7 left decisions 0.1 mV apart out of order, so neither is used.

**The offset post stopped on mismatch samples.** With mismatch at tt the post stopped in both samples (build/me/off_tt_s2). In sample 1 VBN, taken at each SAE's half-supply crossing, moved between 1.158 and 1.171 V within one search, over the 1% that the post allows. That instant lies inside the kick that every SAE gives VBN through the tail sources (about 100 mV), so the bench now takes VBN 0.2 ns ahead of SAE. A second search stopped because its first cycle, the first after the codes moved to +8, read zero at 69.19 mV while every later cycle read one down to 68.80 mV (development run with a stiffer bias), so each search now opens with one cycle that is not recorded. With both changes sample 2 ran through (build/me/off_tt_s2b): trimmed_mv 8.68 mV, step 7.1 to 8.6 mV, drift 10.2%, headroom 14 LSB, raw offsets -17.8 to +13.5 mV. Sample 1 still stops, on a search at code -8 and 1.98 V where one cycle read zero at -82.2 mV between two that read one at -81.6 and -83.0 mV. At fs both samples stop the same way (build/me/off_fs_s2), in sample 1 on a search at code +8 and 1.98 V where 64.69 mV read one and 64.77 mV read zero, 0.08 mV apart, which is finer than the bench's decisions repeat, so the last bisection steps are too fine for the post's monotonic check. Both stops came from the reading at SAE's midpoint, and with the reading moved ahead of the kick (entry above) the unrecorded cycle went again and every sample of the development runs went through the post. The SAR codes also sit one step from the best static code in places (amplifier 1 of sample 2 holds 0 with 13.45 mV of raw offset, where -1 is best), so calibration and the bench's searches do not yet see the same threshold.

**Without its unrecorded first cycle the offset bench stops at ss.** In the CI run of dc7353f the post stopped on ten of the twenty ss samples because WLEN rose to about 1.36 V in the first cycle of the first search. The bench forces CAL high at 895 ns, only 6 ns ahead of that cycle's clock rise, and at ss the forced level had not reached the input latch by then, so the cycle ran as a read. The unrecorded cycle that opened every search used to absorb this. The searches now start one cycle later, at 1000 ns, 105 ns after CAL is forced. The same run stopped on tt sample 10 and fs samples 16 and 19 on decisions out of order. In tt sample 10 one amplifier decided zero at 74.43 mV in the first cycle of a search and one at 74.40 mV in its last, 0.03 mV apart. That is below the bench's resolution of about 0.8 mV, but the post's monotonic check failed on any interleaving, and a sample that stops has no offset figure. Both faults cost the rows their figure in 13 of the 100 samples. The post now takes decisions out of order by less than 0.2 mV as one threshold, at the midpoint of the overlap, and it still stops on a wider overlap. With both changes ss samples 1 to 4 ran through the post, with trimmed_mv of 5.98 to 7.49 mV and lsb_drift_pct of 19.1 to 21.9%, where the bench before the change stopped on samples 1 and 2 with WLEN at 1.36 and 1.35 V in the first search cycle (development runs).

**The offset thresholds follow the bench's time steps.** A sample still takes about 4 to 5 minutes, and the ways tried to cut it all moved the thresholds by more than the bench resolves. In a development copy of tt sample 1 with `.options acct` (289 s), set-up took 6 s and the transient 284 s, of which 216 s went into device evaluation, for 10182 time points (2438 rejected) at 4.4 Newton iterations each. The nine calibration cycles took 16% of the accepted points and the 37 search cycles 82%. A search cycle takes about 170 accepted points: 96 from the clock rise to 15 ns (SAE and the decision), 50 around the clock fall and the return of precharge, 8 at the stop where the coupling caps are altered, and 20 in the rest, so the cost lies in the events of every cycle and not in idle time. xtrtol=7 cut the time points from 10181 to 6541 and the analysis time from 283 to 183 s, but the calibration ended on other codes in three of the eight amplifiers, the raw offsets moved by up to 1.3 mV, and trimmed_mv went from 6.35 to 8.26 mV. Altering the caps at 47 ns, in the quiet end of the clock's high phase, rather than at 60 ns during precharge saved 1% of the points and moved thresholds by up to 2.5 mV. A step limit of 4.95 ns in place of 5 ns, which changes nothing in the circuit, moved them by up to 2.6 mV (amplifier 3 at 1.98 V read one at 6.86 mV in one run and zero at 7.50 mV in the other) and trimmed_mv from 6.35 to 7.82 mV, with the same codes. So the bench repeats its thresholds only to about 2.6 mV under any change of its time steps, three to four times its final bracket of 0.6 to 0.8 mV. Starting the searches one cycle later (entry above) changes the time steps as well: on tt samples 1 to 5 it left every code as it was, left 16 to 30 of the 48 thresholds of a sample unchanged and moved the others by up to 2.6 mV, trimmed_mv by up to 1.5 mV and lsb_drift_pct by up to 2.4 points. Fewer bisection steps with tighter windows would save about two of the 37 search cycles, because the windows already hold the thresholds with a margin of 2.4 to 5 at tt (samples 1 to 5), so the bench keeps its searches and xtrtol=3. The cause of the repeatability limit, numerical or a memory of the amplifier's previous decisions, is not known yet.

## Timing

**The first SAE chain was too slow.** Six inverters at L = 1.0 um gave 2.83 ns from the far wordline to SAE at tt, so the bitline had swung its full 1.84 V first. The chain now uses L = 0.5 um: 0.87 ns at tt and 0.68 ns at ff in the development deck.

**Precharge returned too close to the wordline fall.** With two inverters after the WLEN and WE NOR, PCH_N fell 0.14 ns after the far wordline at ff. Two more inverters in the idle path put the far wordline 76 ps (ff) to 99 ps (tt) below 10% before PCH_N reaches 90%.

**Precharge was still on as the wordline rose.** With a 4 um pull-up, PCH_N reached 90% 2 ps after the near wordline reached 10% at tt. The pull-up is now 8 um, which gives 135 ps (tt) and 85 ps (ff) of gap.

**Reads were full swing.** In the CI run of c2f41b7 the far bitline had fallen to 6 mV at SAE at ss 0 C (bl_diff_mv 1634), because the chain fired 0.87 ns after the wordline and the wordline stayed on for the whole high phase. The first rework fired SAE from a replica wordline driver 10 to 50 ps after the far wordline, which gave only 13 to 24 mV at ss (timing development deck), and cut WLEN through the wordline enable's own gate, 700 ps after SAE, so the bitlines still went to full swing. SAE now comes from a replica bitline, twelve bitcell stacks under a copy of the wordline driver with 32 access gates on its wordline, so it waits for cell current as the far bitline does, and a second inverter beside the SAE driver pulls WLEN low in one stage.

**The SAE pulse ended before the amplifier decided.** The first pulse of the rework was 1.5 ns at tt, and the first-cut amplifier needed longer, so Q never moved. The pulse now comes from four stages at L = 1.5 um after the fired latch, about 6 ns at tt and 9 ns at ss.

**A two-pfet SAE driver was too slow.** An intermediate driver with two 14 um pfets in series fired so late that the differential at SAE reached 990 mV at tt. The driver is a single-pfet inverter, and the replica bitline is pulled up at the end of the pulse.

## Whole-macro simulation

**The whole-macro transient ran for hours.** With a 0.2 ns print step, ngspice capped the internal step at 0.2 ns for the whole 20 us run, the sparse solver spent half of each step factoring, and XSPICE's bridges silently cut the truncation-error tolerance trtol from 7 to 1, which doubled the timepoints again. Fix: the benches set a step limit of a few ns (edges still get their own small steps), use KLU, the macro bench sets `xtrtol=7` and the offset bench `xtrtol=3`. A 40-cycle piece of the macro bench went from 9648 to 4825 timepoints with the last change alone.

**Read energy moved with the time step.** The integrated supply charge of one read came to 6.17 pJ with trtol at 7 and 5.93 pJ with trtol at 1 (tt, 5 ns step limit). The read bench is short, so it keeps ngspice's XSPICE default of 1.

**Read energy rose past its limit (three attempts).** With the small-swing read in place the read bench gave 7.39 pJ at tt on the first-cut amplifier and 7.13 pJ on the amplifier that stands, against 6 pJ (5.73 pJ in the first landing). Integrating the supply charge over parts of the cycle (development run of the read bench at tt) put 0.45 pC in the clock edge and decode, 1.22 pC in the 1.3 ns around SAE, 1.10 pC in the next 8 ns, where the amplifiers return to precharge, and 0.88 pC in the precharge after the clock fall, while the bias draws 3.9 uA throughout. The bitlines are not the main cost. The integrating nodes X and Y carry the pair, the latch and 31 leg drains on each side, and the low bitline still falls about 1.2 V because the cut lands late. Legs of 0.42/1.0 um raised the firing charge to 2.12 pC (8.84 pJ). One-unit legs (8-4-2-1 with a two-unit half leg) and a reference pfet of 0.42/8 um brought it to 6.33 pJ, but that bias did not settle within the window at ss and the one-unit step was 2.26 mV with a drift of -15.6% at tt (amplifier step bench), and the offset bench read its ±8 step with the wrong sign, so the 16-8-4-2 legs and the 0.42/3 um reference stand and read_energy stays on signoff/pending.

**The whole macro read nothing at a loose tolerance.** After the rework the macro bench read 0x30 in every cycle at tt (366 of 768 bits wrong), while the read bench read every bit. The read bench run with the macro's settings showed why: at reltol = 2e-3 no Q moved, at the default tolerance with the same 20 ns step limit every read was right. The macro bench now keeps the default tolerance.

**The last read of the macro sequence failed at ff.** With the small-swing read the macro bench read every bit at tt (build/me/macro_tt3) but 3 of 768 wrong at ff (build/me/macro_ff): the read of word 30 right after a write of word 31, in the same row, gave 0xff against 0x3e, so bits 0, 6 and 7 kept the previous read's ones. Q after that read equals the previous read's 0xff in every bit. In the saved waveforms most bits of Q fell to about 0 V 0.9 ns after the clock rise and were back at the supply 1.6 ns later, as if every amplifier had settled on one after a slow start, which is what equal bitlines would give. The same cycles in the read bench at ff 70 C (write word 31 and word 30, read 31, write 0x1f to 31, read 30, development run) read 0xff, 0x3e and 0x1f as they should. The failing read is the last cycle of the macro run, 95 ns before its end. The cause was the macro bench's 20 ns step limit. The same bench at ff with a 5 ns limit read all 768 bits right, both with trtol at 7 (26 min, development run build/dbg/macro_ff in a scratch clone) and at XSPICE's 1 (53 min). The read bench, which passed, always used 5 ns. The macro bench now keeps the 5 ns limit and trtol at 7.

**The standby figure was taken while the current was still falling.** The standby bench averaged the supply current from 3.8 to 4.3 us and printed it whatever state the macro was in. At tt the current over 2.3 to 2.8 us was 11.5 nA against 8.6 nA in that window, 34% apart (development run build/states/base_tt). Saving the amplifier nodes over 9 us after the clock stops (build/states/dev_long_tt, dev_long_ff2) showed the cause: the fall of SAE couples each tail node MID, between the SAE switch and the tail source, to about 0.1 V below ground, so the SAE switch, with its gate at ground, sees 0.1 V from gate to source and leaks far more than when off, until leakage brings MID back. At ff MID is back above ground after about 2 us, while at tt it is still at -0.07 V after 9 us. Fix: the bench runs 6 us past the last clock rise, averages over the last 500 ns and prints idd_ua only if the current over the window's first and last 100 ns agrees within 2% and every wordline, PCH_N, SAE, VBN, WE, CLK and READY is at its standby level. At tt the two ends then differ by 1.22% and at ff by 0.42% (build/states/final_tt, final_ff), and at ss, sf and fs by 1.42%, 0.62% and 1.32% (final_ss, final_sf, final_fs). The figure still lies a few percent above that of a macro left in standby for longer (6.68 nA at tt and 20.4 nA at ff after 9 us). Setting `xtrtol=7`, as in the macro bench, kept the longer run shorter than the old one (124 s at tt against 171 s, wall time on a shared machine).

**The distinct-word pass never read an odd word's own value.** Each write was followed by a read of the other word of its row, so an odd word was read only before its own write, still holding the complement pass, and bit 0 was never seen high in a distinct word. Fix: the pass ends with a read of every odd word, 16 cycles more, and tests/test_macro.py checks that the pass writes and reads every word, sees every bit at both levels and keeps the partner reads.

**A whole-macro run held 3 GiB.** Every kit transistor is a subcircuit that carries the 48 model bins of its device, and the bins take instance parameters, so ngspice keeps a copy of all 48 for each transistor: about 0.78 MB each with the kit's binning behaviour set (400 and 800 plain nfet_01v8 instances took 330 and 640 MB), and about 3.0 GiB for the 3,500 or so transistors of the whole macro. Without that setting the netlist expansion also grows faster than the device count (4.7 s for 800 instances, 153 s for 3,500). The copies are the kit's, so the fix is only in how many jobs run at once: `make signoff` takes one job a core and no more than one per 3.2 GiB.

**The bias bench's step limit cannot be relaxed.** The bias bench spends about two minutes a corner on 18,000 time points, because it caps the step at 50 ps over 900 ns. With a 0.25 ns cap it took 38 s, but amplifier 0 then resolved its 30 mV input the wrong way in the settled read (out0 at 0.3 mV at 804.5 ns, in a development run at tt), so the cap stays at 50 ps.

**The ss offset samples still stop after the later start.** With the searches a cycle later, four ss samples ran through in development runs, but in the CI run of 0e34d2d five of the twenty ss samples (5, 7, 10, 13 and 16) still stopped with WLEN at about 1.37 V in the first cycle of a search, and fs sample 16 stopped with a search whose decision never flipped. The forced CAL evidently still reaches the input latch too late in some ss samples, so the fault is not in the start time alone. Open: the post's record of where CAL stands at that clock rise is the next thing to read.

**CI lost two runs to memory.** In the CI run of 0e34d2d three development runs of the crossings (about 2 GB each) were still running beside CI's seven jobs, five whole-macro and two read runs of about 3 GB each, and the kernel's out-of-memory killer stopped the macro at fs and the read at ss 0 C in the first minutes. signoff reported both as runs that gave no value, so the run ended SIGNOFF FAIL. Fix: nothing else runs on the machine while CI runs; the macro at fs was rerun alone and read every bit.
