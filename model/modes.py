import math

from .params import ParameterError

# Levels of mode_medium and mode_high
MODES = {"low": (0, 0), "medium": (1, 0), "high": (1, 1)}
PIN_VARIABLES = ("SIGNOFF_MODE_MEDIUM", "SIGNOFF_MODE_HIGH")

# Share of the receiver's time in each mode, from Table 2 of "An Ultra-Low Power 28 nm FD-SOI
# Low Noise Amplifier Based on Channel Aware Receiver System Analysis"
USAGE = {"low": 0.76, "medium": 0.23, "high": 0.01}


def pin_level(environ, variable):
    text = environ.get(variable)
    if text is None:
        return 0
    try:
        level = float(text)
    except ValueError:
        level = math.nan
    if level not in (0.0, 1.0):
        raise ParameterError(f"{variable} must be 0 or 1, it is {text!r}")
    return int(level)


def from_environment(environ):
    """The mode that signoff's row sets on the pins; a run that sets neither is in the low mode."""
    levels = tuple(pin_level(environ, variable) for variable in PIN_VARIABLES)
    for name, pins in MODES.items():
        if pins == levels:
            return name
    raise ParameterError(f"mode_medium={levels[0]} and mode_high={levels[1]} is no mode; the modes are "
                         + ", ".join(f"{name} ({pins[0]}, {pins[1]})" for name, pins in MODES.items()))


def battery_gain(power):
    """Battery life against an LNA that stays in the high mode, by equation (1) in section 3.4 of
    the same paper: P_high / (0.76 P_low + 0.23 P_medium + 0.01 P_high)."""
    return power["high"] / sum(USAGE[name] * power[name] for name in MODES)
