"""zoned-front: dual-band receive front-end tile for IHP SG13G2."""
import os
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
# Everything generated goes under BUILD: build/ in the repo, or $ZF_BUILD (the tests give each run
# its own folder, so no test reads a file an earlier run left).
BUILD = Path(os.environ["ZF_BUILD"]).resolve() if os.environ.get("ZF_BUILD") else REPO / "build"
RESULTS = BUILD / "results"
