import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))

from coutrim import blocks  # noqa: E402

sys.exit(blocks.main())
