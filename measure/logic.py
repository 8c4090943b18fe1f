"""Counts printed by the controller testbenches."""

import re


def read_count(text, name):
    """The one whole count that a log prints as `name = N`."""
    values = re.findall(rf"^{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
    if not values:
        raise ValueError(f"no {name} line")
    if len(values) > 1:
        raise ValueError(f"{len(values)} lines of {name}")
    value = values[0].strip()
    if not re.fullmatch(r"[0-9]+", value):
        raise ValueError(f"{name} = {value!r} is not a count")
    return int(value)


def read_run(text, failures, checks):
    """Failures and checks of one testbench run, which must have checked something."""
    made = read_count(text, checks)
    if made == 0:
        raise ValueError(f"{checks} = 0, so the run checked nothing")
    return read_count(text, failures), made
