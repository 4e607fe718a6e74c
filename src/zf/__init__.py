"""zoned-front: dual-band receive front-end tile for IHP SG13G2."""
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build"
RESULTS = BUILD / "results"
