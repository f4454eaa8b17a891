# ---------------------------------------------------------------------------
# post.py  Shared frame of the bench post scripts
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path


def run_folder():
    """The bench run's folder: SIGNOFF_DIR, or the current folder by hand."""
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def print_distortion(result):
    print(f"thd_db = {result.db:.4f}")
    print(f"fundamental_v = {result.fundamental_v:.6g}")


def run(name, main):
    """Call main; a bad or missing input exits non-zero with the script's name."""
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"{name}: {error}")
