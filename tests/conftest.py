import sys
from pathlib import Path

# the project's root, so that pytest finds the shrike package from any folder
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
