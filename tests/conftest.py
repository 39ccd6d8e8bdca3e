import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECHFILE = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
