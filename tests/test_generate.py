"""Checks of the testbench generator: patterns, sampling rules and the tuning map code."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import generate  # noqa: E402


def test_checkerboard_alternates_by_row_and_inverts():
    assert generate.checkerboard(0) == 0x5555
    assert generate.checkerboard(1) == 0xAAAA
    assert generate.checkerboard(0, inverse=True) == 0xAAAA
    for row in range(16):
        word = generate.checkerboard(row)
        assert word ^ generate.checkerboard(row + 1) == 0xFFFF
        assert generate.checkerboard(row, inverse=True) == word ^ 0xFFFF


def test_function_sequence_covers_64_accesses_and_enters_standby_between_phases():
    cycles = generate.function_cycles()
    kinds = [c.kind for c in cycles]
    assert kinds.count("write") == 32 and kinds.count("read") == 32
    assert kinds[0] == "standby" and kinds[17] == "standby" and kinds.count("standby") == 2
    for read, write in zip(cycles[18:34], cycles[1:17]):
        assert (read.row, read.data) == (write.row, write.data)
    for read, write in zip(cycles[50:66], cycles[34:50]):
        assert (read.row, read.data) == (write.row, write.data)
        assert read.data == generate.checkerboard(read.row, inverse=True)


def test_clock_rises_half_a_period_after_the_inputs_change():
    assert generate.PERIOD == 5e-9
    assert generate.clock_edge(0) == 2.5e-9
    assert abs(generate.clock_edge(7) - 37.5e-9) < 1e-18
    # DOUT of cycle k is taken 0.2 ns before the edge of cycle k + 1, never at or after it
    assert abs(generate.sample_time(3) - (4 * 5e-9 + 2.5e-9 - 0.2e-9)) < 1e-18
    assert generate.sample_time(3) < generate.clock_edge(4)
    assert generate.sample_time(3) > generate.clock_edge(3) + 4e-9
    deck = generate.function_deck()
    assert "vclk clk_src 0 pulse(0 {vdd} 2.5n 0.1n 0.1n 2.4n 5n)" in deck
    # the clock follows the period it is given, not an absolute delay
    ten = "\n".join(generate.input_lines([generate.Cycle("read")], tune_static={}, period=10e-9))
    assert "vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)" in ten


def test_times_are_written_exactly():
    assert generate.seconds(1030.1e-9) == "1030.1n"
    assert generate.seconds(1030e-9) == "1030n"
    assert generate.seconds(2.5e-9) == "2.5n"
    assert generate.seconds(0.0) == "0n"
    assert generate.seconds(12345.675e-9) == "12345.675n"
    with pytest.raises(ValueError):
        generate.seconds(-1e-9)
    with pytest.raises(ValueError):
        generate.seconds(float("nan"))


def test_a_0p1_ns_edge_past_1_us_survives():
    levels = [0] * 206 + [1]
    text = generate.pwl(levels)
    # the change at cycle 206 starts at 1030 ns and ends 0.1 ns later
    assert text == "0n 0 1030n 0 1030.1n {vdd}"


def test_read_checks_sample_each_bit_just_before_the_next_edge():
    cycles = [generate.Cycle("standby"), generate.Cycle("read", 3, 0x8001)]
    lines = generate.read_checks(cycles)
    assert generate.seconds(generate.sample_time(1)) == "12.3n"
    measures = [line for line in lines if line.startswith("meas tran d1_")]
    assert len(measures) == 16 and all("at=12.3n" in line for line in measures)
    # an expected 1 fails below 80 % of the supply, an expected 0 above 20 %
    assert "let errors = errors + (d1_0 lt 0.8*supply)" in lines
    assert "let errors = errors + (d1_15 lt 0.8*supply)" in lines
    assert "let errors = errors + (d1_1 gt 0.2*supply)" in lines


def test_a_figure_needs_every_check_done():
    # a failed measure leaves its let undone; the figure is printed only on the full count
    cycles = generate.function_cycles()
    lines = generate.read_checks(cycles)
    assert sum(line.startswith("let checked = checked + 1 + 0*d") for line in lines) == 512
    assert generate.read_check_count(cycles) == 512
    deck = generate.function_deck()
    assert "if checked = 512\n  let bit_errors = errors\n  print bit_errors\nend" in deck
    # the run ends at the edge after the last read, past its sample
    assert "tran 50p 332.5n 0 0.1n" in deck


def test_pwl_edges_sit_at_cycle_starts():
    text = generate.pwl([0, 1, 1, 0])
    assert text == "0n 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0"
    assert generate.pwl([0, 1], period=10e-9) == "0n 0 10n 0 10.1n {vdd}"


def test_energy_keeps_the_10_ns_cycle_of_its_definition():
    deck = generate.energy_deck()
    assert "vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)" in deck
    assert "tran 50p 65n 0 0.1n" in deck


def test_tunemap_code_is_unique_and_never_empty():
    codes = [tuple(generate.tunemap_code(rail, access) for access in range(generate.TUNEMAP_ACCESSES))
             for rail in range(64)]
    assert len(set(codes)) == 64
    assert all(any(code) for code in codes)


def test_access_deck_times_each_read_to_the_output_that_must_rise():
    deck = generate.access_deck()
    assert "meas tran access0 trig v(WL15) val=$&half rise=1 td=12.5n targ v(SOB15)" in deck
    assert "meas tran access1 trig v(WL15) val=$&half rise=1 td=27.5n targ v(SO15)" in deck
    assert "if checked = 32\n  let read_errors = errors" in deck
    assert "  if errors = 0\n    print read_access_ns\n  end" in deck


def test_access_deck_takes_the_dip_of_the_bitline_that_stays_high():
    deck = generate.access_deck()
    # a read of 0 discharges BL, so BLB must hold; a read of 1 the other way round
    assert "meas tran high_open0 find v(BLB15) at=$&twl0" in deck
    assert "meas tran high_low0 min v(BLB15) from=$&twl0 to=$&twloff0" in deck
    assert "meas tran high_open1 find v(BL15) at=$&twl1" in deck
    assert "meas tran twloff1 when v(WL15)=$&half fall=1 td=27.5n" in deck
    assert "let dip1 = high_open1 - high_low1" in deck
    # the worst of both reads, whichever is larger
    assert "let bitline_dip_mv = dip0*1e3\nif dip1*1e3 > bitline_dip_mv\n  let bitline_dip_mv = dip1*1e3\nend" in deck


def test_wake_cycles_are_the_accesses_that_change_row():
    cycles = [generate.Cycle("standby"), generate.Cycle("write", 15), generate.Cycle("read", 15),
              generate.Cycle("write", 14), generate.Cycle("read", 15), generate.Cycle("standby"),
              generate.Cycle("read", 15)]
    assert generate.wake_cycles(cycles) == [1, 3, 4, 6]
    # the access sequence wakes row 15 from standby and again in its second read
    access = generate.access_cycles()
    wakes = [k for k in generate.wake_cycles(access) if access[k].row == 15]
    assert [access[k].kind for k in wakes] == ["write", "read"]
    assert access[wakes[1] - 1].row != 15 and access[wakes[1] - 1].kind != "standby"


def test_access_deck_rail_targets_follow_the_row_of_the_access():
    deck = generate.access_deck()
    # row 0 is never accessed, so its GND rails belong on GND_HI whatever the state
    for point in (0, 1):
        assert f"meas tran twlen{point} when v(WLEN)=$&half rise=1" in deck
        assert f"let error = abs(at{point}_gndl0 - (ghi))" in deck
        assert f"let error = abs(at{point}_gndr0 - (ghi))" in deck
        assert f"let error = abs(at{point}_gndl15 - (tbit2*ghi))" in deck
        assert f"let error = abs(at{point}_gndr15 - (tbit3*ghi))" in deck
        assert f"let error = abs(at{point}_vddr0 - (supply - tbit1*(supply - vlo)))" in deck
    assert "meas tran twlen0 when v(WLEN)=$&half rise=1 td=7.5n" in deck
    assert "meas tran twlen1 when v(WLEN)=$&half rise=1 td=27.5n" in deck
    # the figure needs all 16 rail measures
    assert "  if rails_checked = 16\n    print rail_error_mv\n  end" in deck


def test_access_deck_takes_the_gnd_peak_from_the_wordline_edge():
    deck = generate.access_deck()
    assert "meas tran peak_gndl1 max v(xcore.GNDL15) from=$&twl1 to=32.5n" in deck
    assert "meas tran peak_gndr0 max v(xcore.GNDR15) from=$&twl0 to=17.5n" in deck


def test_generated_files_match_the_generator():
    for name, text in [("function.sp", generate.function_deck()), ("access.sp", generate.access_deck()),
                       ("leakage.sp", generate.leakage_deck()),
                       ("energy.sp", generate.energy_deck()), ("core_tunemap.sp", generate.core_tunemap_deck()),
                       ("pattern.sp", generate.pattern_deck()), ("clocking.sp", generate.clocking_deck()),
                       ("control.sp", generate.control_deck())]:
        assert (generate.HERE / name).read_text() == text, name


def test_pattern_gives_every_row_its_own_word_and_reads_each_back():
    words = [generate.row_word(r) for r in range(16)]
    assert len(set(words)) == 16
    # a decoder that maps row r onto r xor k returns another row's word for every k
    for k in range(1, 16):
        assert all(words[r] != words[r ^ k] for r in range(16))
    for i in range(16):
        assert {(w >> i) & 1 for w in words} == {0, 1}
    cycles = generate.pattern_cycles()
    reads = [(c.row, c.data) for c in cycles if c.kind == "read"]
    writes = [(c.row, c.data) for c in cycles if c.kind == "write"]
    assert reads == writes and len(reads) == 16
    assert generate.read_check_count(cycles) == 256
    assert "if checked = 256\n  let bit_errors = errors" in generate.pattern_deck()


def test_pattern_holds_the_repair_tune_bits_still():
    deck = generate.pattern_deck()
    assert "vtie_tune_vddl5 TUNE_VDDL5 tune_vddl_1 0" in deck
    assert "vtie_tune_vddl4 TUNE_VDDL4 tune_vddl_0 0" in deck
    assert "vtie_tune_gndr2 TUNE_GNDR2 tune_gndr_1 0" in deck
    assert "vtie_tune_gndl9 TUNE_GNDL9 tune_gndl_1 0" in deck
    assert "vtie_tune_vddr11 TUNE_VDDR11 tune_vddr_1 0" in deck


def test_core_tunemap_wakes_each_row_alone_with_both_gnd_bit_orders():
    codes = generate.core_tunemap_codes()
    assert len(codes) == generate.TUNEMAP_ACCESSES + 2 * generate.ROWS
    for _, levels in codes:
        assert len(levels) == 64 + 1 + generate.ROWS
    _, levels = codes[generate.TUNEMAP_ACCESSES + 2 * 5 + 1]     # row 5, bits (0, 1)
    assert [levels[f"ROWACT{r}"] for r in range(16)] == [int(r == 5) for r in range(16)]
    assert (levels["TUNE_GNDL5"], levels["TUNE_GNDR5"]) == (0, 1)
    assert (levels["TUNE_GNDL4"], levels["TUNE_GNDR4"]) == (1, 0)


def test_core_rail_targets_follow_bit_and_wake_input():
    _, levels = generate.core_tunemap_codes()[generate.TUNEMAP_ACCESSES]   # row 0 awake, bits (1, 0)
    assert generate.core_rail_target("GNDL0", levels) == "ghi"
    assert generate.core_rail_target("GNDR0", levels) == "0"
    # a sleeping row sits on GND_HI whatever its bits
    assert levels["TUNE_GNDR1"] == 1 and levels["TUNE_GNDL1"] == 0
    assert generate.core_rail_target("GNDL1", levels) == "ghi"
    assert generate.core_rail_target("GNDR1", levels) == "ghi"
    _, levels = generate.core_tunemap_codes()[0]
    assert generate.core_rail_target("VDDL0", levels) == "vlo"      # rail 0 is tuned in code 0
    assert generate.core_rail_target("VDDL1", levels) == "vhi"
