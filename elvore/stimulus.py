"""Cycle sequences for the macro and read benches, and their piecewise-linear sources."""

from dataclasses import dataclass

WORDS = 32
BITS = 8
PERIOD_NS = 100.0
FIRST_RISE_NS = 300.0
RESET_RELEASE_NS = 520.0
INPUT_DELAY_NS = 1.0
EDGE_NS = 0.2
SAMPLE_NS = 95.0
CALIBRATION_CYCLES = 11


@dataclass(frozen=True)
class Cycle:
    operation: str  # "calibrate", "write" or "read"
    address: int
    data: int  # written word, or the expected word of a read


def checkerboard(word):
    """Physical checkerboard: with the interleave, word w is all zeros or all ones."""
    return 0xFF if ((word >> 1) + (word & 1)) % 2 else 0x00


def address_word(word):
    """Every word distinct, so an aliased address or a swapped bit shows."""
    return ((~word & 0b111) << 5) | word


def rise_ns(index):
    return FIRST_RISE_NS + index * PERIOD_NS


class Sequence:
    """Cycles with a memory model that gives each read its expected word."""

    def __init__(self, hold_data=False):
        self.cycles = [Cycle("calibrate", 0, 0xFF) for _ in range(CALIBRATION_CYCLES)]
        self.memory = {}
        self.hold_data = hold_data

    def write(self, address, data):
        self.memory[address] = data
        self.cycles.append(Cycle("write", address, data))

    def read(self, address):
        self.cycles.append(Cycle("read", address, self.memory[address]))

    def reads(self):
        return [(index, cycle) for index, cycle in enumerate(self.cycles) if cycle.operation == "read"]


def macro_sequence():
    sequence = Sequence()

    # checkerboard, written and read in ascending order
    for word in range(WORDS):
        sequence.write(word, checkerboard(word))
    for word in range(WORDS):
        sequence.read(word)

    # its complement, descending
    for word in reversed(range(WORDS)):
        sequence.write(word, checkerboard(word) ^ 0xFF)
    for word in reversed(range(WORDS)):
        sequence.read(word)

    # Distinct words, each write followed by a read of the other word of its row. A write
    # that leaks into the next cycle's address shows, and so does an aliased address: an
    # even word's partner is read before its own write, and must still hold the complement.
    for word in range(WORDS):
        sequence.write(word, address_word(word))
        sequence.read(word ^ 1)

    # The partner reads see only the even words' new values, so the odd words are read
    # once more at the end, after every write of the pass.
    for word in range(1, WORDS, 2):
        sequence.read(word)
    return sequence


def read_sequence():
    """Both values of the far cell (word 31, bit 7), each timed read after a read of its complement.

    The other word shares the far column, so the column select stays put, and the data
    inputs hold their last written value through the reads.
    """
    sequence = Sequence(hold_data=True)
    sequence.write(31, 0xFF)
    sequence.write(29, 0x00)
    sequence.read(29)
    sequence.read(31)
    sequence.write(31, 0x00)
    sequence.write(29, 0xFF)
    sequence.read(29)
    sequence.read(31)
    return sequence


def standby_sequence():
    """Calibration alone; the bench then stops the clock."""
    return Sequence()


def levels(sequence):
    """Logic level of each macro input during each cycle."""
    pins = {name: [] for name in ["CEN", "WEN"] + [f"A{i}" for i in range(5)] + [f"D{b}" for b in range(BITS)]}
    held = 0xFF
    for cycle in sequence.cycles:
        calibrating = cycle.operation == "calibrate"
        writing = cycle.operation == "write"

        # Calibration runs with CEN high and WEN low, and a read drives the complement on
        # D (unless the sequence holds it), so a cycle that fires the write drivers when it
        # must not corrupts the array.
        pins["CEN"].append(1 if calibrating else 0)
        pins["WEN"].append(0 if calibrating or writing else 1)
        for i in range(5):
            pins[f"A{i}"].append((cycle.address >> i) & 1)
        if writing or calibrating:
            data = cycle.data
        elif sequence.hold_data:
            data = held
        else:
            data = cycle.data ^ 0xFF
        held = data
        for b in range(BITS):
            pins[f"D{b}"].append((data >> b) & 1)
    return pins


def pwl(values, vdd="vdd"):
    """Each cycle's level, changed just after the previous clock rise."""
    points = [f"0 {{{values[0]}*{vdd}}}"]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        start = rise_ns(index - 1) + INPUT_DELAY_NS
        points.append(f"{start:.1f}n {{{values[index - 1]}*{vdd}}}")
        points.append(f"{start + EDGE_NS:.1f}n {{{values[index]}*{vdd}}}")
    return " ".join(points)


def stimulus(sequence, title, settle_ns=None, step_limit_ns=5):
    """Sources, drivers and loads; with settle_ns the clock stops low after the sequence."""
    end_ns = rise_ns(len(sequence.cycles))
    count = ""
    if settle_ns is not None:
        end_ns += settle_ns
        count = f" {len(sequence.cycles)}"
    lines = [
        "* Generated by tools/gen_netlists.py from elvore/stimulus.py; edit those, not this file.\n",
        f"* {title}: {len(sequence.cycles)} cycles, the first clock rise at {FIRST_RISE_NS:.0f} ns\n",
    ]

    lines.append("\n* clock, reset and inputs, each through a kit buffer on the bench supply\n")
    lines.append(f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_RISE_NS - EDGE_NS / 2:.1f}n {EDGE_NS}n {EDGE_NS}n "
                 f"{PERIOD_NS / 2 - EDGE_NS:.1f}n {PERIOD_NS:.0f}n{count})\n")
    lines.append(f"vrst_n rst_n_src 0 pwl(0 0 {RESET_RELEASE_NS:.1f}n 0 {RESET_RELEASE_NS + EDGE_NS:.1f}n {{vdd}})\n")
    pins = levels(sequence)
    for name, values in pins.items():
        lines.append(f"v{name.lower()} {name.lower()}_src 0 pwl({pwl(values)})\n")
    for name in ["CLK", "RST_N"] + list(pins):
        net = name.lower()
        lines.append(f"xdrive_{net} {net}_src 0 0 vddb vddb {net} sky130_fd_sc_hd__buf_4\n")

    lines.append("\n* each Q drives a kit buffer and 10 fF\n")
    for b in range(BITS):
        lines.append(f"xload_q{b} q{b} 0 0 vddb vddb q{b}_out sky130_fd_sc_hd__buf_1\n")
        lines.append(f"cload_q{b} q{b} 0 10f\n")

    if sequence.reads():
        lines.append("\n* reads: word, expected value, clock rise\n")
    for number, (index, cycle) in enumerate(sequence.reads()):
        lines.append(f"* read {number}: word {cycle.address}, {cycle.data:#04x}, {rise_ns(index):.0f} ns\n")

    # the step limit keeps the quiet parts of each cycle cheap; edges set their own steps
    lines.append(f"\n.tran 1n {end_ns:.0f}n 0 {step_limit_ns}n\n")
    return "".join(lines)
