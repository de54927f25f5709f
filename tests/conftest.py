import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

for folder in (ROOT, CASES):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
