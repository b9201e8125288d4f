import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith((".limits.toml", "_faults.toml")))


def test_every_cell_extracts_r_and_c():
    assert CONFIGS
    for path in CONFIGS:
        cells = tomllib.loads(path.read_text()).get("cell", [])
        assert cells, path.name
        for cell in cells:
            assert cell.get("parasitics") == "rc", (path.name, cell["name"])
