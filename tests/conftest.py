import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Put the work tree first so that a plain `pytest tests` finds the yolt package.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
