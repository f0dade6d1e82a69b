from pathlib import Path

import pytest

from lifecap import deviations, sequencer_bench
from lifecap.icarus import LogError, parse_log

CASES = Path(__file__).parent / "cases"


def read_case(name):
    return (CASES / name).read_text()


# testbench output
def test_cases_figures_and_details_are_read():
    log = parse_log(read_case("sequencer_log_failed.txt"))
    assert log.passed == ["reset: power-down at rest, no unknown output", "no unknown output after reset"]
    assert [case.name for case in log.failed] == ["test mode: strobe during a half, early or in its last ticks, dropped"]
    assert log.failed[0].count == 2
    assert log.failed[0].details == ["cycle 812: half 2 tick 15: pd=0 sel=0002 valid=0",
                                     "cycle 813: hold of half 2: output 1.201000 V, 1.199000 V at the end of tick 15"]
    assert log.figures == {"cases_passed": 2, "cases_failed": 1}
    assert log.model_errors == ["lifecap_readout: sel 0000000000000110 selects more than one unit"]


def test_reset_test_output_is_read():
    log = parse_log(read_case("sequencer_reset_log.txt"))
    assert log.figures == {"checked_outputs": 2054, "unknown_outputs": 3}
    assert log.unknown == ["unknown reset_asserted_clock_stopped valid=x at cycle 0",
                           "unknown reset_held_inputs_unknown sel3=z at cycle 1",
                           "unknown after_release busy=x at cycle 14"]
    assert log.phases[0] == ("reset_asserted_clock_stopped", 0, 1)
    assert sum(count for _, _, count in log.phases) == 3


def test_unparsed_line_is_refused():
    text = read_case("sequencer_reset_log.txt").replace("done", "VCD warning: no dump file\ndone")
    with pytest.raises(LogError, match="unparsed line"):
        parse_log(text)


def test_garbled_case_line_is_refused():
    with pytest.raises(LogError, match="line 3: unparsed"):
        parse_log(read_case("sequencer_log_garbled.txt"))


def test_run_without_its_end_is_refused():
    text = read_case("sequencer_reset_log.txt").replace("done\n", "")
    with pytest.raises(LogError, match="did not reach its end"):
        parse_log(text)


def test_empty_output_is_refused():
    with pytest.raises(LogError, match="did not reach its end"):
        parse_log("")


def test_cycle_limit_is_an_error():
    with pytest.raises(LogError, match="cycle limit"):
        parse_log("PASS reset\ntimeout after 20001 cycles\n")


def test_figure_printed_twice_is_refused():
    with pytest.raises(LogError, match="printed twice"):
        parse_log("unknown_outputs = 0\nunknown_outputs = 0\ndone\n")


def test_mismatches_without_a_failed_case_are_refused():
    with pytest.raises(LogError, match="without a failed case"):
        parse_log("  cycle 4: half 0 tick 3: pd=1\nPASS field scan\ndone\n")


def test_model_error_without_its_scope_line_is_refused():
    with pytest.raises(LogError, match="time and scope"):
        parse_log("ERROR: model/lifecap_readout.sv:201: lifecap_readout: sel 0110 selects more than one unit\ndone\n")


def test_output_after_the_end_is_refused():
    with pytest.raises(LogError, match="after the end"):
        parse_log("done\nPASS late\n")


# records of the testbench against the set units
def truth():
    units, _ = sequencer_bench.unit_capacitances()
    return units


def test_unit_capacitances_carry_the_scrambled_deviations():
    units, feedback = sequencer_bench.unit_capacitances()
    assert feedback == pytest.approx(deviations.mim_capacitance(22.21), rel=1e-12)
    for unit, expected in enumerate(deviations.SCRAMBLED_DEVIATIONS_PCT):
        assert units[unit] / feedback - 1 == pytest.approx(expected / 100, abs=1e-8)


def test_known_record_reads_back_within_the_row():
    error_pct, problem = sequencer_bench.check_record(CASES / "record_known.csv", truth())
    assert problem is None
    assert error_pct < 1e-5


def rewrite_unit(tmp_path, unit, factor):
    lines = (CASES / "record_known.csv").read_text().splitlines()
    fields = lines[1 + 2 * unit].split(",")
    low = float(lines[2 + 2 * unit].split(",")[3])
    fields[3] = f"{low + (float(fields[3]) - low) * factor:.9f}"
    lines[1 + 2 * unit] = ",".join(fields)
    path = tmp_path / "record.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_unit_read_high_by_more_than_the_row_fails(tmp_path):
    error_pct, problem = sequencer_bench.check_record(rewrite_unit(tmp_path, 0, 1.0004), truth())
    assert problem is not None and "above 0.02" in problem
    assert error_pct == pytest.approx(0.0375, abs=0.002)


def test_unit_read_low_within_the_row_passes_in_the_other_order(tmp_path):
    error_pct, problem = sequencer_bench.check_record(rewrite_unit(tmp_path, 15, 0.9998), truth())
    assert problem is None
    assert error_pct == pytest.approx(0.01875, abs=0.001)


def test_slipped_record_is_refused():
    error_pct, problem = sequencer_bench.check_record(CASES / "record_slipped.csv", truth())
    assert error_pct is None
    assert "refused" in problem


def test_truncated_record_is_refused():
    error_pct, problem = sequencer_bench.check_record(CASES / "record_truncated.csv", truth())
    assert error_pct is None
    assert "truncated" in problem


def test_two_scans_are_not_one_record():
    error_pct, problem = sequencer_bench.check_record(CASES / "record_two_scans.csv", truth())
    assert error_pct is None
    assert "2 scans" in problem
