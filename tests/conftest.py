import importlib.util
import os
import shutil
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


def script(path):
    """A slice generator or test case script, loaded as a module."""
    spec = importlib.util.spec_from_file_location(f"script_{Path(path).stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def rules(rules_dir, tmp_path_factory):
    """The three rule tables and the layer map in one folder, as chmig retarget reads them."""
    from chmig.rules import relaxed

    out = tmp_path_factory.mktemp("retarget_rules")
    for name in ("min_sc.json", "min.json", "layermap.json"):
        shutil.copy(rules_dir / name, out / name)
    margins = ROOT / "rules" / "margins.toml"
    assert relaxed.cli(["--min", str(out / "min.json"), "--margins", str(margins), "-o", str(out / "relaxed.json")]) == 0
    return out


@pytest.fixture(scope="session")
def sources(rules, tmp_path_factory):
    """buf and pfal_and2 drawn by their generators on the source template."""
    from chmig.geometry.draw import load_template
    from chmig.rules.table import RuleTable

    table = RuleTable.load(rules / "min_sc.json")
    template = load_template(ROOT / "templates" / "source.toml")
    out = tmp_path_factory.mktemp("retarget_sources")
    paths = {}
    for name in ("buf", "pfal_and2"):
        paths[name] = out / f"{name}__source.gds"
        script(ROOT / "slices" / f"{name}.py").draw(table, template).write(paths[name])
    return paths
