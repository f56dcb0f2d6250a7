# -----------------------------------------------------------------------------
# bench.py   what every scripted bench shares
# -----------------------------------------------------------------------------
"""The run's settings from signoff, and the error that voids a bench's figure."""

import os


class BenchError(Exception):
    """No figure can be given for this circuit."""


def environment(name):
    """The value of SIGNOFF_<name>, which signoff sets for every run."""
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value
