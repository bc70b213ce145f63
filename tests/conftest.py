# ------------------------------------------------------------------------------
# conftest.py  Import paths for the project's tests
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

for folder in (ROOT / "py", ROOT / "layout", ROOT / "tests" / "cases"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
