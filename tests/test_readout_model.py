import math
import statistics
from pathlib import Path

import pytest

from lifecap import record, stage
from lifecap.deviations import SCRAMBLED_DEVIATIONS_PCT

CASES = Path(__file__).parent / "cases"
LEVELS = {"vref1": 1.2, "vcm": 0.9}
IDEAL = dict(pair.split() for pair in (CASES / "model_blocks_ideal.txt").read_text().splitlines())
UNITS = [1e-12 * (1 + deviation / 100) for deviation in SCRAMBLED_DEVIATIONS_PCT]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return stage.model_testbench(tmp_path_factory.mktemp("model"))


def blocks_file(folder, **changes):
    figures = {key: float(value) for key, value in IDEAL.items()}
    figures.update(changes)
    path = folder / "blocks.txt"
    stage.write_figures(path, figures, stage.BLOCK_KEYS)
    return path


def scan(compiled, folder, blocks, units=UNITS, feedback=1e-12, **options):
    units_path = folder / "units.txt"
    stage.write_units(units_path, units, feedback)
    rows = stage.run_model(folder, compiled, units_path, blocks, folder / "record.csv", LEVELS, **options)
    return record.unit_vn(rows)


def test_ideal_scan_reads_the_set_deviations(compiled, tmp_path):
    vn = scan(compiled, tmp_path, CASES / "model_blocks_ideal.txt")[0]
    for unit, value in enumerate(vn):
        assert value == pytest.approx(0.3 * UNITS[unit] / 1e-12, abs=1e-10)
    measured = record.ratio_deviation(vn)
    for unit, deviation in enumerate(SCRAMBLED_DEVIATIONS_PCT):
        assert measured[unit] * 100 == pytest.approx(deviation, abs=1e-9)


def test_gain_parasitic_and_additive_term(compiled, tmp_path):
    gain, parasitic, wiring, additive = 200.0, 0.4e-12, 0.02e-12, 1.5e-3
    blocks = blocks_file(tmp_path, gain=gain, parasitic_f=parasitic, feedback_wiring_f=wiring, additive_v=additive,
                         offset_v=2e-3, top_injection_c=0.5e-15, reset_injection_c=3e-15, hold_injection_c=-4e-15)
    vn = scan(compiled, tmp_path, blocks)[0]
    coupling = 1e-12 + wiring
    for unit, value in enumerate(vn):
        capacitance = UNITS[unit]
        expected = capacitance * 0.3 / (coupling + (capacitance + parasitic + coupling) / gain) + additive
        assert value == pytest.approx(expected, abs=1e-9)


def test_held_outputs_carry_offset_and_injection(compiled, tmp_path):
    offset, injection = 2e-3, 3e-15
    blocks = blocks_file(tmp_path, offset_v=offset, reset_injection_c=injection, buffer_offset_v=1e-3)
    rows = stage.run_model(tmp_path, compiled, CASES / "model_units_scrambled.txt", blocks, tmp_path / "record.csv",
                           LEVELS)
    # the unit's top plate moves from vcm to the offset, and the charge left on the summing node
    # moves onto the feedback unit against the output
    expected = 0.9 + 1e-3 + offset * (1 + UNITS[0] / 1e-12) - injection / 1e-12
    assert rows[1].vout_v == pytest.approx(expected, abs=1e-9)


def test_settling_residue_at_the_end_of_tick_15(compiled, tmp_path):
    tau = 100e-9
    blocks = blocks_file(tmp_path, tau_s=tau)
    vn = scan(compiled, tmp_path, blocks)[0]
    # the transfer starts at tick 9 and the output is taken seven ticks later
    remaining = math.exp(-7 * 62.5e-9 / tau)
    for unit, value in enumerate(vn):
        assert value == pytest.approx(0.3 * UNITS[unit] / 1e-12 * (1 - remaining), abs=1e-9)


def test_noise_per_cds_result(compiled, tmp_path):
    terms = {"unit_sample_uv": 70.0, "island_reset_uv": 57.0, "hold_low_uv": 60.0, "hold_high_uv": 90.0}
    noise = tmp_path / "noise.txt"
    noise.write_text("".join(f"{name} {value}\n" for name, value in terms.items()))
    scans = scan(compiled, tmp_path, CASES / "model_blocks_ideal.txt", units=[1e-12] * 16, scans=60,
                 noise=noise, seed=4242)
    values = [vn[unit] for vn in scans for unit in range(16)]
    expected = 1e-6 * math.sqrt(2 * terms["unit_sample_uv"] ** 2 + 2 * terms["island_reset_uv"] ** 2
                                + terms["hold_low_uv"] ** 2 + terms["hold_high_uv"] ** 2)
    assert statistics.pstdev(values) == pytest.approx(expected, rel=0.1)


def test_noise_repeats_with_its_seed(compiled, tmp_path):
    noise = tmp_path / "noise.txt"
    noise.write_text("unit_sample_uv 70\nisland_reset_uv 57\nhold_low_uv 60\nhold_high_uv 60\n")
    first = scan(compiled, tmp_path, CASES / "model_blocks_ideal.txt", noise=noise, seed=11)
    again = scan(compiled, tmp_path, CASES / "model_blocks_ideal.txt", noise=noise, seed=11)
    other = scan(compiled, tmp_path, CASES / "model_blocks_ideal.txt", noise=noise, seed=12)
    assert first == again
    assert first != other


def test_missing_block_figure_fails(compiled, tmp_path):
    blocks = tmp_path / "blocks.txt"
    blocks.write_text("".join(line + "\n" for line in (CASES / "model_blocks_ideal.txt").read_text().splitlines()
                              if not line.startswith("gain ")))
    with pytest.raises(stage.StageError, match="no gain"):
        scan(compiled, tmp_path, blocks)


def test_garbled_units_fail(compiled, tmp_path):
    units = tmp_path / "units.txt"
    units.write_text((CASES / "model_units_scrambled.txt").read_text().replace("unit7 ", "unit7 pF"))
    with pytest.raises(stage.StageError):
        stage.run_model(tmp_path, compiled, units, CASES / "model_blocks_ideal.txt", tmp_path / "record.csv", LEVELS)


def test_noise_must_be_chosen(compiled, tmp_path):
    import subprocess

    result = subprocess.run(["vvp", "-n", str(compiled), f"+units={CASES / 'model_units_scrambled.txt'}",
                             f"+blocks={CASES / 'model_blocks_ideal.txt'}", f"+record={tmp_path / 'r.csv'}",
                             "+scans=1", "+vref1=1.2", "+vcm=0.9"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "+noise=FILE and +noise_off" in result.stdout + result.stderr
