import math
import sys


def emit(name, value, fmt="{:.4g}", stream=None):
    """Print 'name = value' for sign-off and return the line."""
    if not name or any(c.isspace() for c in name) or "=" in name:
        raise ValueError(f"bad figure name '{name}'")
    if isinstance(value, bool):
        value = int(value)
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} is {number}, not a finite number")
    line = f"{name} = {fmt.format(value)}"
    print(line, file=stream or sys.stdout, flush=True)
    return line
