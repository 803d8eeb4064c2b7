import sys
from pathlib import Path

# The post scripts import their shared readers from benches/, as they do when run there.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
