# -----------------------------------------------------------------------------
# test_stimulus.py    Read order and pin sources of the read bench
# -----------------------------------------------------------------------------

import re
from pathlib import Path

from tahsel import stimulus
from tahsel.contents import read_contents


def test_order_reads_every_word_once():
    assert sorted(stimulus.read_order()) == list(range(64))


def test_order_flips_all_six_address_bits_once():
    order = stimulus.read_order()
    assert any(a ^ b == 0b111111 for a, b in zip(order, order[1:]))


def test_order_reads_one_after_zero_and_after_one_in_a_group():
    words = read_contents("tests/cases/mixed_pattern.hex")
    order = stimulus.read_order()
    for group in range(4):
        pairs = {((words[a] >> group) & 1, (words[b] >> group) & 1) for a, b in zip(order, order[1:])}
        assert (0, 1) in pairs and (1, 1) in pairs, group


def test_plan_reads_on_alternate_edges_after_wake():
    reads, wakes = stimulus.plan()
    assert reads[0].sense_edge == stimulus.WAKE_EDGE + 3
    assert all(b.sense_edge - a.sense_edge == 2 for a, b in zip(reads[:64], reads[1:65]))
    assert [read.word for read in reads[:64]] == stimulus.read_order()
    assert wakes[0].wake_edge == stimulus.WAKE_EDGE
    # PD released 5 ns before the first wake edge and 1 ns after the edge before the second
    assert abs(stimulus.edge(wakes[0].wake_edge) - wakes[0].pd_fall - 5e-9) < 1e-15
    assert abs(stimulus.edge(wakes[1].wake_edge) - wakes[1].pd_fall - 19e-9) < 1e-15
    assert reads[-1].sense_edge < stimulus.STOP_EDGE - 1


def test_committed_sources_match_the_generator():
    assert Path("benches/read_stimulus.spice").read_text() == stimulus.sources()
    assert Path("benches/column_stimulus.spice").read_text() == stimulus.column_sources()
    assert Path("benches/hold_stimulus.spice").read_text() == stimulus.hold_sources()


def test_column_reads_one_zero_one_zero_in_group_zero():
    words = read_contents("tests/cases/mixed_pattern.hex")
    assert [words[word] & 1 for word in stimulus.COLUMN_WORDS] == [1, 0, 1, 0]
    assert len({word & 3 for word in stimulus.COLUMN_WORDS}) == 1


def test_column_flop_outputs_follow_the_edges():
    text = stimulus.column_sources()
    # RD1 of the first read rises 2.37 ns after edge 2 (50 ns)
    assert "Vrd1 rd1_source 0 PWL(0 0 52.2700n 0 52.4700n {vdd} 72.2700n {vdd} 72.4700n 0" in text
    # RD1N rises 2.79 ns after the falling edge, which moves with the duty cycle
    assert ("Vrd1n rd1n_source 0 PWL(0 0 {62.6900n+(duty-0.5)*20.0000n} 0 "
            "{62.8900n+(duty-0.5)*20.0000n} {vdd}") in text
    assert "Vra0 ra0_source 0 PWL(0 0 1n 0)" in text


def test_column_flop_outputs_meet_the_phase_budgets():
    delay = stimulus.CLOCK_TO_OUTPUT
    short_half = 0.45 * stimulus.PERIOD
    set_up = 0.5e-9
    # PRE keeps 4 ns of CS0 precharge at 45% duty up to 3.5 ns
    assert max(delay["RD1"], delay["RA"]) <= 3.5e-9
    # RD1N arms the sense edge inside the 55% low half, RD2 holds SAE from the 45% falling edge
    assert delay["RD1N"] <= short_half - set_up
    assert delay["RD2"] <= short_half - set_up


def test_wrapper_takes_the_column_delays():
    text = Path("netlist/tahsel_sequencer.spice").read_text()
    buffers = {name: int(value) for name, value in
               re.findall(r"^\.model sequencer_(\w+)\s+d_buffer rise_delay=(\d+)p fall_delay=\2p$", text, re.M)}
    # 10 ps input bridge, 1 ps d_cosim and half of the 200 ps output edge
    expected = {name.lower(): round(value * 1e12) - 111 for name, value in stimulus.CLOCK_TO_OUTPUT.items()}
    assert buffers == expected


def test_power_down_cuts_one_read_in_its_share():
    reads, wakes = stimulus.plan()
    cut = [read for read in reads if read.interrupted]
    assert len(cut) == 1 and reads.index(cut[0]) == 64
    # PD rises while CLK is low in READ1, at 45% and 55% duty alike
    read1 = stimulus.edge(cut[0].sense_edge - 1)
    assert read1 + 0.55 * stimulus.PERIOD < stimulus.power_down_time(cut[0]) < read1 + stimulus.PERIOD - 2e-9
    assert stimulus.power_down_time(cut[0]) < wakes[1].pd_fall < stimulus.edge(wakes[1].wake_edge)
    assert wakes[1].first_read is reads[-1] and reads[-1].word == stimulus.SECOND_WORD


def test_cut_read_and_next_read_share_their_bit_lines():
    words = read_contents("tests/cases/mixed_pattern.hex")
    assert stimulus.INTERRUPTED_WORD & 3 == stimulus.SECOND_WORD & 3
    assert words[stimulus.INTERRUPTED_WORD] == 0 and words[stimulus.SECOND_WORD] == 0xF


def test_pins_follow_the_power_down_plan():
    text = stimulus.sources()
    # PD falls 5 ns before edge 2, rises 15 ns after edge 132, falls 1 ns after edge 135
    assert "Vpd pd_source 0 PWL(0 {vdd} 44.9000n {vdd} 45.1000n 0 2664.9000n 0 2665.1000n {vdd} " \
           "2710.9000n {vdd} 2711.1000n 0)" in text
    # RD requests the cut read at edge 132, then word 61 at edge 138
    assert "2650.9000n {vdd} 2651.1000n 0 2730.9000n 0 2731.1000n {vdd} 2770.9000n {vdd} 2771.1000n 0)" in text


def _pwl_times(text, name):
    """Transition centres (ns) of one PWL source of the generated text."""
    line = next(line for line in text.splitlines() if line.startswith(f"V{name} "))
    values = line.split("PWL(")[1].rstrip(")").split()
    times = [float(value.rstrip("n")) for value in values[2::2]]
    return [round((a + b) / 2, 4) for a, b in zip(times[::2], times[1::2])]


def test_hold_sources_open_at_set_up_and_close_at_hold():
    text = stimulus.hold_sources()
    # READ1 edges at 90, 130, ... ns; RD and A valid from 2 ns before to 0 ns after
    assert _pwl_times(text, "rd")[:4] == [88.0, 90.0, 128.0, 130.0]
    # 0x2A twice: A0 is 0 from 88 to 90 ns and from 128 to 130 ns, 1 between
    assert _pwl_times(text, "a0")[:4] == [88.0, 90.0, 128.0, 130.0]
    assert "Va0 a0_source 0 PWL(0 {vdd}" in text
    # 0x2A then 0x15: A1 is 1 while 0x2A is valid, and low again from 168 ns
    assert _pwl_times(text, "a1")[:5] == [88.0, 90.0, 128.0, 130.0, 170.0]


def test_hold_words_come_in_pairs_and_take_both_values_of_every_bit():
    # A word sampled twice follows its own complement, so a sample taken too
    # early (set-up) or too late (hold) changes every bit that the read checks.
    words = stimulus.HOLD_WORDS
    assert words[::2] == words[1::2]
    for bit in range(stimulus.ADDRESS_BITS):
        assert {(word >> bit) & 1 for word in words} == {0, 1}


def test_hold_misses_check_each_bit_of_its_word():
    text = stimulus.hold_sources()
    wrong = [line for line in text.splitlines() if line.startswith("Bwrong")]
    assert len(wrong) == len(stimulus.HOLD_WORDS)
    # 0x2A: RA1, RA3 and RA5 must be high, RA0, RA2 and RA4 low
    assert "u(vdd/2-v(RA1))" in wrong[0] and "u(v(RA0)-vdd/2)" in wrong[0]
    assert "u(vdd/2-v(RA0))" not in wrong[0]
    # 0x15 the other way round
    assert "u(vdd/2-v(RA0))" in wrong[2] and "u(v(RA1)-vdd/2)" in wrong[2]
    assert all("u(vdd/2-v(RD1N))" in line and "u(vdd/2-v(RD2))" in line for line in wrong)


def test_hold_check_falls_in_read2():
    # READ1 edge 4 at 90 ns: READ2 edge at 110 ns, checked 5 ns later
    assert abs(stimulus.hold_check_time(4) - 115e-9) < 1e-15
    text = stimulus.hold_sources()
    assert ".meas tran miss_1 FIND v(wrong1) AT=115.0000n" in text
    assert text.rstrip().endswith("misses PARAM='miss_1 + miss_2 + miss_3 + miss_4 + miss_5 + miss_6 + miss_7 + miss_8'")
