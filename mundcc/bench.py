# -----------------------------------------------------------------------------
# bench.py   what every scripted bench shares
# -----------------------------------------------------------------------------
"""The run's settings from signoff, and the error that voids a bench's figure."""

import os
import re
import tempfile
from pathlib import Path


class BenchError(Exception):
    """No figure can be given for this circuit."""


def environment(name):
    """The value of SIGNOFF_<name>, which signoff sets for every run."""
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def work_folder(prefix):
    """signoff's run folder, or a new temporary one when run by hand."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        return Path(folder)
    return Path(tempfile.mkdtemp(prefix=prefix))


def counted_figures(printed, names):
    """Figures printed as 'name = integer', all present and with every planned check run."""
    found = dict(re.findall(r"^(\w+) = (\d+)$", printed, re.MULTILINE))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} was printed")
    if int(found["checks"]) < int(found["planned_checks"]) or int(found["checks"]) == 0:
        raise BenchError(f"{found['checks']} of {found['planned_checks']} planned checks ran")
    return found
