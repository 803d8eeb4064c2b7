import sys
from pathlib import Path

# The post scripts import their shared readers from benches/, as they do when run there, and the
# tests of the characteriser import char/ from the repository's root.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
