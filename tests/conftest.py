# ==========================================================================
# conftest.py : test path set-up
# ==========================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))
