# ----------------------------------------------------------------------------
# test_model_mismatch.py  Block errors and their draws
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from wicorr import model_mismatch
from wicorr.measure import MeasureError


def synthetic_samples(count=400, seed=7):
    """Samples with known sigmas: 1% unit legs, 0.5 mV offset, bank 0.3% that shrinks hot."""
    rng = np.random.default_rng(seed)
    samples = []
    for _ in range(count):
        sample = {"r2a_kohm": 286.0 * (1 + rng.normal(0, 1e-3)), "r2b_kohm": 279.0 * (1 + rng.normal(0, 1e-3)),
                  "r0_kohm": 22.0 * (1 + rng.normal(0, 3e-3)),
                  "tap_a": 0.6 * (1 + rng.normal(0, 8e-4)), "tap_b": 0.6 * (1 + rng.normal(0, 8e-4))}
        icas, iota = rng.normal(0, 0.01, 2)
        offset = rng.normal(0, 0.5)
        bank = rng.normal(0, 0.003, 4)
        for tag, scale in (("cold", 1.2), ("room", 1.0), ("hot", 0.8)):
            sample[f"dvbe_{tag}_mv"] = 55.0
            sample[f"iref_{tag}_ua"] = 10.0
            sample[f"icas_{tag}_ua"] = 2.5 * (1 + icas)
            sample[f"iota_{tag}_ua"] = 2.5 * (1 + iota)
            sample[f"offset_{tag}_mv"] = offset
            for index in range(4):
                sample[f"out{index + 1}_{tag}_ua"] = 10.0 * (1 + bank[index] * scale)
        samples.append(sample)
    return samples


def test_block_errors_refuse_an_error_without_spread():
    with pytest.raises(MeasureError):
        model_mismatch.block_errors(synthetic_samples())


def test_block_errors_with_a_pnp_spread():
    samples = synthetic_samples()
    rng = np.random.default_rng(3)
    for sample in samples:
        error = rng.normal(0, 0.08)
        for tag, scale in (("cold", 0.8), ("room", 1.0), ("hot", 1.3)):
            sample[f"dvbe_{tag}_mv"] += error * scale
    errors = model_mismatch.block_errors(samples)
    assert errors["unit"][0] == pytest.approx(0.01, rel=0.1)
    assert errors["offset"][0] == pytest.approx(0.5e-3, rel=0.1)
    assert errors["r0"][0] == pytest.approx(3e-3, rel=0.1)
    assert errors["tap_a"][0] == pytest.approx(8e-4, rel=0.1)
    assert errors["dvbe"][0] == pytest.approx(0.08e-3, rel=0.1)
    assert errors["bank"][0] == pytest.approx(3e-3, rel=0.1)
    assert errors["bank"][1]["cold"] == pytest.approx(1.2, rel=1e-6)
    assert errors["bank"][1]["hot"] == pytest.approx(0.8, rel=1e-6)
    assert errors["dvbe"][1]["hot"] == pytest.approx(1.3, rel=1e-6)


def test_scale_follows_each_temperature_in_either_order():
    room = np.array([1.0, -2.0, 0.5, 0.5])
    rising = model_mismatch.scaled({"cold": 0.5 * room, "room": room, "hot": 2.0 * room})
    falling = model_mismatch.scaled({"cold": 2.0 * room, "room": room, "hot": 0.5 * room})
    assert rising[1]["cold"] == pytest.approx(0.5) and rising[1]["hot"] == pytest.approx(2.0)
    assert falling[1]["cold"] == pytest.approx(2.0) and falling[1]["hot"] == pytest.approx(0.5)
    shape = model_mismatch.through_temps(rising[1])
    assert shape(-40.0) == pytest.approx(0.5) and shape(27.0) == pytest.approx(1.0)
    assert shape(125.0) == pytest.approx(2.0)


def test_draws_repeat_with_the_seed():
    errors = model_mismatch.block_errors(with_pnp(synthetic_samples(50)))
    first = model_mismatch.draw(errors, np.random.default_rng(1))
    second = model_mismatch.draw(errors, np.random.default_rng(1))
    for name in ("offset", "leg_ab", "leg_ref", "r0"):
        assert first.at(name, 80.0) == second.at(name, 80.0)
    assert np.all(first.at("bank", 80.0) == second.at("bank", 80.0))


def with_pnp(samples):
    rng = np.random.default_rng(5)
    for sample in samples:
        error = rng.normal(0, 0.08)
        for tag in ("cold", "room", "hot"):
            sample[f"dvbe_{tag}_mv"] += error
    return samples


def write_log(path, sample, skip=None, garble=None, twice=None):
    lines = ["Note: a line that is not a figure"]
    for name, value in sample.items():
        if name == skip:
            continue
        lines.append(f"{name} = {'1.2x' if name == garble else repr(float(value))}")
        if name == twice:
            lines.append(f"{name} = {float(value)!r}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_sample_takes_every_figure(tmp_path):
    sample = synthetic_samples(1)[0]
    found = model_mismatch.read_sample(write_log(tmp_path / "run.log", sample))
    assert found == pytest.approx(sample)


@pytest.mark.parametrize("fault", ["skip", "garble", "twice"])
def test_read_sample_refuses_a_bad_log(tmp_path, fault):
    sample = synthetic_samples(1)[0]
    path = write_log(tmp_path / "run.log", sample, **{fault: "offset_hot_mv"})
    with pytest.raises(MeasureError):
        model_mismatch.read_sample(path)


def test_read_sample_refuses_a_missing_log(tmp_path):
    with pytest.raises(MeasureError):
        model_mismatch.read_sample(tmp_path / "run.log")


def test_too_few_samples_fail(tmp_path):
    sample = synthetic_samples(1)[0]
    for number in range(1, 4):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        write_log(folder / "run.log", sample)
    with pytest.raises(MeasureError):
        model_mismatch.read_samples(tmp_path)
