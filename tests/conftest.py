# ==========================================================================
# conftest.py : test path set-up
# ==========================================================================

import os
import pathlib
import sys

# one BLAS thread, since the small fits of the tests slow down on a loaded host
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

