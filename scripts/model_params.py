# =============================================================================
# model_params.py : parameter file and figures of hacbor_model
# =============================================================================
import math
import re

CODES = 16
SCALARS = ("offset_mv", "delay_us", "blank_us", "vdda_fall_v", "vdda_rise_v",
           "vref_ok_v", "vref_int_v")
_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class ParamError(ValueError):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise ParamError(f"{what}: {value!r} is not a finite number")
    return float(value)


def ratio_names():
    return [f"ratio_low_{code}" for code in range(CODES)] + \
           [f"ratio_high_{code}" for code in range(CODES)]


def check(params):
    """Raise ParamError unless params holds every ratio, in range, and known scalars."""
    for name in ratio_names():
        if name not in params:
            raise ParamError(f"{name} is missing")
        value = _number(params[name], name)
        if not 0.0 < value < 1.0:
            raise ParamError(f"{name} = {value} lies outside 0 to 1")
    for name, value in params.items():
        if name not in SCALARS and name not in ratio_names():
            raise ParamError(f"unknown parameter {name}")
        _number(value, name)
    for code in range(CODES):
        if params[f"ratio_high_{code}"] >= params[f"ratio_low_{code}"]:
            raise ParamError(f"code {code}: ratio with HYST high is not below HYST low")
    if "vdda_fall_v" in params and "vdda_rise_v" in params \
            and params["vdda_rise_v"] <= params["vdda_fall_v"]:
        raise ParamError("VDDA rising trip is not above the falling trip")
    return params


def write(path, params, header=()):
    check(params)
    width = max(len(name) for name in params)
    lines = [f"# {line}" for line in header]
    lines += [f"{name:<{width}}  {value:.9g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def read(path):
    """Parameters from a 'name value' file, with # comments."""
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 or not _NAME.match(fields[0]):
            raise ParamError(f"{path}:{number}: unreadable line {line!r}")
        if fields[0] in params:
            raise ParamError(f"{path}:{number}: {fields[0]} given twice")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise ParamError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    return check(params)


def thresholds(params, code, vref):
    """Falling and rising thresholds at the rail for one code, in V."""
    decision = vref - params.get("offset_mv", 0.0) / 1000
    return (decision / params[f"ratio_low_{code}"],
            decision / params[f"ratio_high_{code}"])


def hysteresis_mv(params, code, vref):
    falling, rising = thresholds(params, code, vref)
    return (rising - falling) * 1000


def largest_magnitude(values):
    """The (key, value) of values whose magnitude is largest, sign kept."""
    if not values:
        raise ParamError("no values to compare")
    for key, value in values.items():
        _number(value, f"value for {key}")
    key = max(values, key=lambda name: abs(values[name]))
    return key, float(values[key])


def figure(text, name):
    """The one value printed as 'name = value' in text."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ParamError(f"{name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise ParamError(f"{name} = {found[0]!r} is not a number") from None
    return _number(value, name)
