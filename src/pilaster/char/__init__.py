"""Characterisation of simulated blocks"""

import os
from pathlib import Path


def bench_file(argument, name, what, error):
    """Return the file given, or the bench's file name in the sign-off run folder."""
    if argument:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise error(f"give a {what} file or set SIGNOFF_DIR to the run folder")
    return Path(folder) / name
