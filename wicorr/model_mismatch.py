# ----------------------------------------------------------------------------
# model_mismatch.py  Model spread under mismatch, against the transistor runs
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from wicorr import blockruns, model
from wicorr.measure import MeasureError, box_tc_ppm
from wicorr.samples import FIGURE, percentile, sample_folders

TEMPS    = {"cold": -40.0, "room": 27.0, "hot": 125.0}
OUTPUTS  = ("out1", "out2", "out3", "out4")
SWEEP    = np.linspace(-40.0, 125.0, 34)
SEED     = 20261225
DRAWS    = 400
NAMES    = (["r2a_kohm", "r2b_kohm", "r0_kohm", "tap_a", "tap_b"]
            + [f"{quantity}_{tag}_{unit}" for tag in TEMPS
               for quantity, unit in (("dvbe", "mv"), ("iref", "ua"), ("icas", "ua"), ("iota", "ua"),
                                      ("out1", "ua"), ("out2", "ua"), ("out3", "ua"), ("out4", "ua"),
                                      ("offset", "mv"))])


# ---- block samples ---------------------------------------------------------

def read_sample(path):
    """Every figure of one blocks_mismatch run, each exactly once."""
    if not path.is_file():
        raise MeasureError(f"{path}: run log is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in NAMES:
            if match.group(1) in found:
                raise MeasureError(f"{path}: {match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {match.group(1)} is not a number") from None
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise MeasureError(f"{path}: {missing[0]} is missing")
    if not all(math.isfinite(value) for value in found.values()):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return found


def read_samples(folder):
    samples = [read_sample(path / "run.log") for path in sample_folders(folder)]
    if len(samples) < 10:
        raise MeasureError(f"{folder}: {len(samples)} samples, at least 10 are needed")
    return samples


def column(samples, name):
    return np.array([sample[name] for sample in samples])


# ---- errors ----------------------------------------------------------------
# Each error is its deviation from the sample mean. Its spread at 27 C is a
# sigma, and its change with temperature a scale: the slope of the error at a
# temperature against the same sample's error at 27 C.

def scaled(errors_by_tag):
    room = errors_by_tag["room"]
    sigma = float(np.std(room, ddof=1))
    if sigma <= 0:
        raise MeasureError("an error has no spread over the samples")
    scale = {tag: float(np.dot(errors, room) / np.dot(room, room)) for tag, errors in errors_by_tag.items()}
    return sigma, scale


def block_errors(samples):
    """Sigma at 27 C and scale with temperature of every error the model draws."""
    result = {}
    for name, figure in (("r2a", "r2a_kohm"), ("r2b", "r2b_kohm"), ("r0", "r0_kohm"),
                         ("tap_a", "tap_a"), ("tap_b", "tap_b")):
        values = column(samples, figure)
        errors = values / values.mean() - 1
        result[name] = (float(np.std(errors, ddof=1)), {tag: 1.0 for tag in TEMPS})

    def deviation(values):
        return values - values.mean()

    result["dvbe"] = scaled({tag: deviation(column(samples, f"dvbe_{tag}_mv")) * 1e-3 for tag in TEMPS})
    result["offset"] = scaled({tag: deviation(column(samples, f"offset_{tag}_mv")) * 1e-3 for tag in TEMPS})

    # two single-unit legs, so their ratio holds the unit error twice
    unit = {tag: deviation(column(samples, f"iota_{tag}_ua") / column(samples, f"icas_{tag}_ua"))
            for tag in TEMPS}
    sigma, scale = scaled(unit)
    result["unit"] = (sigma / math.sqrt(2), scale)

    bank = {tag: np.concatenate([deviation(column(samples, f"{output}_{tag}_ua")
                                           / column(samples, f"iref_{tag}_ua")) for output in OUTPUTS])
            for tag in TEMPS}
    result["bank"] = scaled(bank)
    return result


def through_temps(scale):
    """Scale as a function of temperature, the parabola through the three runs."""
    temps = [TEMPS[tag] for tag in TEMPS]
    coefficients = np.polyfit(temps, [scale[tag] for tag in TEMPS], 2)
    return lambda temp_c: float(np.polyval(coefficients, temp_c))


def draw(errors, rng):
    """One sample's errors. Leg errors follow from the unit error by unit count."""
    def one(name, factor=1.0, size=None):
        sigma, scale = errors[name]
        value = rng.normal(0.0, sigma * factor, size)
        shape = through_temps(scale)
        return lambda temp_c: value * shape(temp_c)

    return model.Mismatch(
        offset=one("offset"), dvbe=one("dvbe"),
        r2a=one("r2a"), r2b=one("r2b"), r0=one("r0"), tap_a=one("tap_a"), tap_b=one("tap_b"),
        leg_ab=one("unit", math.sqrt(1 / 2 + 1 / 2)),     # two units against two
        leg_ref=one("unit", math.sqrt(1 / 4 + 1 / 2)),    # four units against two
        bank=one("bank", 1.0, 4))


# ---- spread ----------------------------------------------------------------

def sample_figures(parameters, mismatch):
    currents = np.array([model.output_currents(parameters, temp, mismatch=mismatch) for temp in SWEEP])
    worst_tc = max(box_tc_ppm(SWEEP, currents[:, index]) for index in range(4))
    return float(np.mean(model.output_currents(parameters, 27.0, mismatch=mismatch))), worst_tc


def spread(parameters, errors, draws=DRAWS, seed=SEED):
    rng = np.random.default_rng(seed)
    figures = [sample_figures(parameters, draw(errors, rng)) for _ in range(draws)]
    currents, tcs = (np.array(values) for values in zip(*figures))
    return currents, tcs


def sensitivities(parameters, errors):
    """Change of current and worst TC for each error alone at +1 sigma."""
    nominal_current, nominal_tc = sample_figures(parameters, model.Mismatch())
    rows = []
    for name, field_name, factor in (("offset", "offset", 1.0), ("dvbe", "dvbe", 1.0), ("r2a", "r2a", 1.0),
                                     ("r2b", "r2b", 1.0), ("r0", "r0", 1.0),
                                     ("tap_a", "tap_a", 1.0), ("tap_b", "tap_b", 1.0),
                                     ("unit", "leg_ab", 1.0), ("unit", "leg_ref", math.sqrt(0.75)),
                                     ("bank", "bank", 1.0)):
        sigma, scale = errors[name]
        shape = through_temps(scale)
        value = sigma * factor
        if field_name == "bank":
            step = lambda temp_c: np.array([value, 0.0, 0.0, 0.0]) * shape(temp_c)
        else:
            step = lambda temp_c: value * shape(temp_c)
        current, tc = sample_figures(parameters, model.Mismatch(**{field_name: step}))
        rows.append((field_name, value, 100 * (current / nominal_current - 1), tc - nominal_tc))
    return nominal_current, nominal_tc, rows


# ---- record ----------------------------------------------------------------

def read_summary(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def report(parameters_folder, samples_folder, current_record, tc_record, draws=DRAWS):
    parameters = blockruns.fit(parameters_folder)
    samples = read_samples(samples_folder)
    errors = block_errors(samples)
    transistor_current = read_summary(current_record)
    transistor_tc = read_summary(tc_record)
    for key in ("samples", "current_mean_ua", "current_sigma_pct"):
        if key not in transistor_current:
            raise MeasureError(f"{current_record}: {key} is missing")
    for key in ("samples", "tc_median_ppm", "tc_p90_ppm", "tc_worst_ppm"):
        if key not in transistor_tc:
            raise MeasureError(f"{tc_record}: {key} is missing")

    lines = [f"# block samples = {len(samples)}, model draws = {draws}, seed = {SEED}", "",
             "# block errors, sigma at 27 C and scale at -40 C / 27 C / 125 C"]
    units = {"offset": "V", "dvbe": "V"}
    for name, (sigma, scale) in errors.items():
        lines.append(f"{name:<8} sigma = {sigma:.4g} {units.get(name, '(relative)'):<11} "
                     f"scale = {scale['cold']:.3f} / {scale['room']:.3f} / {scale['hot']:.3f}")

    nominal_current, nominal_tc, rows = sensitivities(parameters, errors)
    lines += ["", f"# one error at +1 sigma, nominal {nominal_current * 1e6:.4f} uA and {nominal_tc:.2f} ppm/C",
              "error     step        current_pct  worst_tc_ppm"]
    lines += [f"{name:<9} {value:<11.4g} {current:+11.3f}  {tc:+11.2f}" for name, value, current, tc in rows]

    currents, tcs = spread(parameters, errors, draws)
    model_figures = {
        "current_mean_ua": currents.mean() * 1e6,
        "current_sigma_pct": 100 * np.std(currents, ddof=1) / currents.mean(),
        "tc_median_ppm": percentile(list(tcs), 0.5),
        "tc_p90_ppm": percentile(list(tcs), 0.9),
        "tc_worst_ppm": float(tcs.max()),
        "tc_within_pct": 100 * float(np.mean(tcs <= 120.0)),
    }
    measured = {**transistor_current, **transistor_tc}
    lines += ["", f"# model ({draws} draws) against transistors "
              f"({int(transistor_current['samples'])} and {int(transistor_tc['samples'])} samples)",
              "figure               model      transistor"]
    for key, value in model_figures.items():
        other = measured.get(key)
        lines.append(f"{key:<20} {value:<10.4g} " + (f"{other:.4g}" if other is not None else "not in record"))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model spread under mismatch against the transistor runs")
    parser.add_argument("parameters", help="run folder of the model bench at tt")
    parser.add_argument("samples", help="run folder of the blocks_mismatch samples")
    parser.add_argument("current_record", help="record of the untrimmed current over samples")
    parser.add_argument("tc_record", help="record of the worst output's TC over samples")
    parser.add_argument("--draws", type=int, default=DRAWS)
    arguments = parser.parse_args(argv)
    try:
        text = report(arguments.parameters, arguments.samples, arguments.current_record,
                      arguments.tc_record, arguments.draws)
    except (MeasureError, OSError, ValueError) as error:
        print(f"model_mismatch: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
