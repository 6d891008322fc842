# Design failures

Each entry is a failure met while the macro was built, with its cause and its fix.

## Controller and co-simulation

**Co-simulation stalled when the trim codes first moved.** The controller's 40-bit trim port stopped the ngspice d_cosim link to Icarus at the first edge that changed it, with ngspice spinning at full load. Ports of 32 bits or fewer work. Fix: rtl/elvore_cal_cosim.sv carries the codes on two 20-bit ports, and the build compiles it as the top.

**Trim bits landed on the wrong amplifiers.** d_cosim lists each vector port MSB first, so a netlist that listed q[0] and trim[0] first crossed the bits. Fix: tools/gen_netlists.py lists the vectors MSB first; a static test with amplifiers 0 to 3 deciding 1 gave sign bits on TRIM4, TRIM9, TRIM14 and TRIM19 only.

**A second transient in one session hangs.** After `reset`, the next `tran` waits forever on the Icarus side. Each bench that holds the controller therefore runs one transient.

## Bitcell

**Read condition too loose.** With the 3-sigma read bump only 100 mV under the inverter trip point, the sizing script picked a 0.50/0.15 um pull-down. At sf over 100 samples the worst read SNM was 91.4 mV, with 3 samples under 100 mV. Fix: the script asks for a 200 mV gap, because the largest square takes a little over half of the bump-to-trip gap. It now picks 0.64/0.15 um, whose worst sf sample is 155.5 mV.

**Read condition taken against the wrong trip point.** A half cell whose access device is on from a bitline at VDD trips about 0.1 V higher than the bare inverter, so against it the read condition accepted the 0.42 um minimum pull-down at every corner (about 159 mV nominal SNM at sf). Fix: both conditions use the bare inverter's switching point, with the opposite pull-down shifted 3 sigma strong.

**Butterflies with extra middle crossings.** At ss, and at sf with narrow pull-downs, both half-curves follow one line of slope -1 near the metastable point and cross three times there, so the first SNM post refused those butterflies. Fix: gaps under 1 mV count as touching, and the lobes are taken outside the outermost crossings. The result agrees with a brute-force square search to 0.6 mV at sf.

## Whole-macro simulation

**The whole-macro transient ran for hours.** With a 0.2 ns print step, ngspice capped the internal step at 0.2 ns for the whole 24 us run, and the sparse solver spent half of each step factoring. Fix: the benches set a 5 ns step limit (edges still get their own small steps) and use KLU, which halved the transient time.
