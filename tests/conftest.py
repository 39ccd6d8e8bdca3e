import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECHFILE = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


@pytest.fixture(scope="session")
def rules_dir(tmp_path_factory):
    from chmig.rules.reader import cli

    if not TECHFILE.is_file():
        pytest.fail(f"installed tech file {TECHFILE} is missing")
    out = tmp_path_factory.mktemp("rules")
    assert cli(["--tech", str(TECHFILE), "-o", str(out)]) == 0
    return out
