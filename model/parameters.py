"""Model parameters from block runs, and the design inputs read from their own files."""

import json
import math
import pathlib
import re
from dataclasses import MISSING, asdict, dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRIM_DECK = ROOT / "benches" / "trim.spice"
RECON_COLUMN = ROOT / "benches" / "recon_column.spice"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
FORMAT = "tidal-snap model parameters 1"


class ParameterError(ValueError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[a-z]*)", text.strip().lower())
    if not match:
        raise ParameterError(f"{text!r} is not a number")
    value, unit = float(match.group(1)), match.group(2)
    if unit == "meg":
        return value * 1e6
    return value * SUFFIX.get(unit[:1], 1.0) if unit else value


def spice_param(path, name):
    """A plain .param of a deck, such as vt_target in the trim or full_scale in recon."""
    found = []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            found += [value for key, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line) if key == name]
    if len(found) != 1:
        raise ParameterError(f"{path}: expected one plain .param {name}, found {len(found)}")
    return spice_number(found[0])


def design_inputs():
    return {"vt_target_v": spice_param(TRIM_DECK, "vt_target"),
            "full_scale_a": spice_param(RECON_COLUMN, "full_scale")}


@dataclass
class Parameters:
    corner: str
    vdd: float
    temp: float
    post_reset_v: float          # sense node 80 ns after a reset release
    leakage_a: float             # dark current at the end of an exposure, positive when it discharges
    sense_capacitance_f: float   # at the post-reset level
    dark_time_s: list            # dark drift of the sense node after a release ...
    dark_drift_v: list           # ... from the post-reset level
    drift_fit: list              # a, b, c of a + b ln t + c t, which continues the drift
    charge_c: list               # discharge table: charge taken from the sense node ...
    level_v: list                # ... and the level it leaves, from the post-reset level down
    transfer_sense_v: list       # sense level at each signal sample ...
    transfer_held_v: list        # ... and the held level it leaves
    read_ratio: float            # (vrst_out - vsig) over the held difference
    readout_gain: float          # sense node to held mantissa, over the first 150 mV
    swing_v: float
    select_kick_v: float
    vt_target_v: float
    full_scale_a: float
    offset_sigma_v: float = None  # spread of the pixels' trip-point drops, where it was run
    reset_noise_v: float = None  # from the noise bench, where it was run
    chain_noise_v: float = None
    source: dict = field(default_factory=dict)

    def save(self, path):
        text = json.dumps({"format": FORMAT, **asdict(self)}, indent=1)
        pathlib.Path(path).write_text(text + "\n")


def load_parameters(path):
    path = pathlib.Path(path)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: no parameter file; run the model's block runs first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(table, dict) or table.pop("format", None) != FORMAT:
        raise ParameterError(f"{path}: not a parameter file of format {FORMAT!r}")
    names = set(Parameters.__dataclass_fields__)
    required = {name for name, spec in Parameters.__dataclass_fields__.items()
                if spec.default is MISSING and spec.default_factory is MISSING}
    missing, unknown = required - set(table), set(table) - names
    if missing or unknown:
        raise ParameterError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
    parameters = Parameters(**table)
    check(parameters, path)
    return parameters


def check(parameters, path):
    for name in ("vdd", "post_reset_v", "sense_capacitance_f", "read_ratio", "readout_gain",
                 "swing_v", "vt_target_v", "full_scale_a"):
        value = getattr(parameters, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ParameterError(f"{path}: {name} = {value!r} is not a positive number")
    for name in ("leakage_a", "select_kick_v", "temp"):
        value = getattr(parameters, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: {name} = {value!r} is not a number")
    for name in ("reset_noise_v", "chain_noise_v", "offset_sigma_v"):
        value = getattr(parameters, name)
        if value is not None and (not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0):
            raise ParameterError(f"{path}: {name} = {value!r} is not a spread")
    fit = parameters.drift_fit
    if not isinstance(fit, list) or len(fit) != 3 or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in fit):
        raise ParameterError(f"{path}: drift_fit is not three numbers")
    for first, second in (("charge_c", "level_v"), ("transfer_sense_v", "transfer_held_v"),
                          ("dark_time_s", "dark_drift_v")):
        one, two = getattr(parameters, first), getattr(parameters, second)
        if (not isinstance(one, list) or not isinstance(two, list) or len(one) != len(two) or len(one) < 4
                or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in one + two)):
            raise ParameterError(f"{path}: {first} and {second} are not two tables of equal length")
    if any(b <= a for a, b in zip(parameters.charge_c, parameters.charge_c[1:])):
        raise ParameterError(f"{path}: charge_c does not rise")
    if any(b >= a for a, b in zip(parameters.level_v, parameters.level_v[1:])):
        raise ParameterError(f"{path}: level_v does not fall")
    if any(b <= a for a, b in zip(parameters.dark_time_s, parameters.dark_time_s[1:])):
        raise ParameterError(f"{path}: dark_time_s does not rise")
    if any(b >= a for a, b in zip(parameters.transfer_sense_v, parameters.transfer_sense_v[1:])):
        raise ParameterError(f"{path}: transfer_sense_v does not fall")
