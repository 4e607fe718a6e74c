import os
import shutil

import pytest

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                                   reason="ngspice or PDK_ROOT missing")
