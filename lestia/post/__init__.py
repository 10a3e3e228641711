# ------------------------------------------------------------------
# __init__.py    bench post scripts
# ------------------------------------------------------------------

import os
from pathlib import Path


def run_dir() -> Path:
    """Folder of the current signoff run, where the deck wrote its raw files."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set; post scripts run under signoff")
    return Path(folder)
