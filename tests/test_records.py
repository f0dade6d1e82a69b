import math

import pytest

from lifecap import records


def test_seeds_are_fixed_and_distinct():
    assert records.seed_of("statistics-array-000") == records.seed_of("statistics-array-000")
    assert records.seed_of("statistics-array-000") != records.seed_of("statistics-array-001")
    assert 0 <= records.seed_of("repeatability-64") < 2**31


def test_kit_mismatch_of_the_unit():
    assert records.mismatch_sigma() == pytest.approx(4.7e-3 / 22.21, rel=1e-12)
    assert 100 * records.mismatch_sigma() == pytest.approx(0.0212, abs=5e-5)


def test_printed_figures_known_answer():
    text = "unit_sample_uv = 65.5\nnoise_uv = 190.25\nother = 1\n"
    assert records.printed_figures(text, ("unit_sample_uv", "noise_uv")) == {"unit_sample_uv": 65.5, "noise_uv": 190.25}


@pytest.mark.parametrize("text", ["noise_uv = 1\n", "unit_sample_uv = 1\nunit_sample_uv = 2\nnoise_uv = 1\n",
                                  "unit_sample_uv = nan\nnoise_uv = 1\n"])
def test_printed_figures_missing_twice_or_not_finite_fail(text):
    with pytest.raises((records.RecordsError, ValueError)):
        records.printed_figures(text, ("unit_sample_uv", "noise_uv"))


def test_read_pairs_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text("gain 5000\noffset_v 1e-4 V\n")
    with pytest.raises(records.RecordsError, match="line 2"):
        records.read_pairs(path)


def test_averaged_takes_the_mean_vn_of_each_group():
    first = [0.3] * 15 + [0.31]
    second = [0.3] * 15 + [0.29]
    results = records.averaged([first, second, first, second], 2)
    assert len(results) == 2
    for result in results:
        assert all(abs(value) < 1e-12 for value in result)


def test_averaged_drops_an_incomplete_group():
    scans = [[0.3 + 0.001 * unit for unit in range(16)]] * 5
    assert len(records.averaged(scans, 2)) == 2
    expected = (0.3 + 0.015 - (0.3 + 0.0075)) / (0.3 + 0.0075)
    assert records.averaged(scans, 2)[0][15] == pytest.approx(expected, rel=1e-12)
    assert math.isclose(sum(records.averaged(scans, 2)[0]), 0.0, abs_tol=1e-12)
