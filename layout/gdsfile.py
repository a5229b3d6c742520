# =============================================================================
# gdsfile.py  --  GDS writing shared by the layout generators
# =============================================================================

import os
import tempfile
from pathlib import Path

import klayout.db as db


def write(layout: db.Layout, out: Path):
    """Write through a temporary file so that a failure leaves nothing."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, tmp = tempfile.mkstemp(suffix=".gds", dir=out.parent)
    os.close(handle)
    try:
        layout.write(tmp)
        os.replace(tmp, out)
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)
