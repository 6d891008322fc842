import numpy as np
import pytest

from elvore import stimulus
from elvore.macro import bit_errors
from elvore.waveform import read_table

VDD = 1.8


def ideal_table(sequence, flip=None, ready_ns=1260.0, end_ns=None):
    """Q holds each read's expected word from 20 ns after its clock rise; flip maps a read number to an XOR mask."""
    flip = flip or {}
    reads = sequence.reads()
    end_ns = end_ns or stimulus.rise_ns(len(sequence.cycles))
    times, rows = [0.0, ready_ns, ready_ns + 0.1], [np.zeros(stimulus.BITS)] * 3
    for number, (index, cycle) in enumerate(reads):
        word = cycle.data ^ flip.get(number, 0)
        at = stimulus.rise_ns(index) + 20.0
        times.append(at)
        rows.append(rows[-1])
        times.append(at + 0.1)
        rows.append(np.array([VDD * ((word >> bit) & 1) for bit in range(stimulus.BITS)]))
    times.append(end_ns)
    rows.append(rows[-1])
    order = np.argsort(times, kind="stable")
    times = np.array(times)[order] * 1e-9
    rows = np.array(rows)[order]
    ready = np.where(times > ready_ns * 1e-9, VDD, 0.0)
    return np.column_stack([times, rows, ready])


def test_clean_run_has_no_errors():
    sequence = stimulus.macro_sequence()
    errors, total, ready = bit_errors(ideal_table(sequence), VDD, sequence)
    assert (errors, total, ready) == (0, 112 * 8, True)


def test_flipped_bits_are_counted():
    sequence = stimulus.macro_sequence()
    table = ideal_table(sequence, flip={0: 0x01, 40: 0x81, 111: 0xFF})
    assert bit_errors(table, VDD, sequence)[0] == 1 + 2 + 8


def test_ready_never_rising_counts_every_bit():
    sequence = stimulus.macro_sequence()
    table = ideal_table(sequence, ready_ns=1e9)
    assert bit_errors(table, VDD, sequence) == (112 * 8, 112 * 8, False)


def test_ready_after_the_first_user_cycle_counts_every_bit():
    sequence = stimulus.macro_sequence()
    late = stimulus.rise_ns(stimulus.CALIBRATION_CYCLES) + 50.0
    assert bit_errors(ideal_table(sequence, ready_ns=late), VDD, sequence)[0] == 112 * 8


def test_truncated_run_fails():
    sequence = stimulus.macro_sequence()
    table = ideal_table(sequence, end_ns=stimulus.rise_ns(len(sequence.cycles) - 3))
    with pytest.raises(SystemExit):
        bit_errors(table, VDD, sequence)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(SystemExit):
        read_table(tmp_path / "absent.txt", 9)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(SystemExit):
        read_table(garbled, 9)
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0 1 2\n1 1 2\n")
    with pytest.raises(SystemExit):
        read_table(narrow, 9)


def test_address_pass_words_are_distinct_and_never_uniform():
    words = [stimulus.address_word(word) for word in range(stimulus.WORDS)]
    assert len(set(words)) == stimulus.WORDS
    assert 0x00 not in words and 0xFF not in words


def test_checkerboard_is_physical():
    # bit b of word w sits in row w >> 1, column 2b + (w & 1)
    cells = {}
    for word in range(stimulus.WORDS):
        for bit in range(stimulus.BITS):
            cells[(word >> 1, 2 * bit + (word & 1))] = (stimulus.checkerboard(word) >> bit) & 1
    for (row, column), value in cells.items():
        assert value == (row + column) % 2


def holds_distinct_word(cycle):
    return cycle.data == stimulus.address_word(cycle.address)


def distinct_pass():
    """The cycles from the first write of a distinct word to the end of the sequence."""
    cycles = stimulus.macro_sequence().cycles
    start = next(index for index, cycle in enumerate(cycles) if cycle.operation == "write" and holds_distinct_word(cycle))
    return cycles[start:]


def test_distinct_pass_writes_and_reads_every_word():
    cycles = distinct_pass()
    written = sorted(cycle.address for cycle in cycles if cycle.operation == "write")
    assert written == list(range(stimulus.WORDS))
    assert all(holds_distinct_word(cycle) for cycle in cycles if cycle.operation == "write")
    read_back = {cycle.address for cycle in cycles if cycle.operation == "read" and holds_distinct_word(cycle)}
    assert read_back == set(range(stimulus.WORDS))


def test_distinct_pass_sees_every_bit_at_both_values():
    words = [cycle.data for cycle in distinct_pass() if cycle.operation == "read" and holds_distinct_word(cycle)]
    for bit in range(stimulus.BITS):
        assert {(word >> bit) & 1 for word in words} == {0, 1}


def test_distinct_pass_keeps_the_partner_reads():
    cycles = distinct_pass()
    writes = [index for index, cycle in enumerate(cycles) if cycle.operation == "write"]
    for index in writes:
        assert cycles[index + 1].operation == "read"
        assert cycles[index + 1].address == cycles[index].address ^ 1

    # an even word's partner is read before its own write and still holds the complement pass
    for word in range(0, stimulus.WORDS, 2):
        index = writes[word]
        assert cycles[index].address == word
        assert cycles[index + 1].data == stimulus.checkerboard(word + 1) ^ 0xFF


def test_distinct_pass_adds_one_read_for_each_odd_word():
    assert len(distinct_pass()) == 2 * stimulus.WORDS + stimulus.WORDS // 2
