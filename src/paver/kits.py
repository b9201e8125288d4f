"""Kit descriptions: device names, model files, limits and layout rules of each process."""

import os
import tomllib
from pathlib import Path

FOLDER = Path(__file__).with_name("kits")
KNOWN = ("ihp-sg13g2", "sky130")


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def load(name, folder=FOLDER):
    """The kit's description as a dictionary, with 'root' set to its folder under PDK_ROOT."""
    if name not in KNOWN:
        raise KitError(f"unknown kit {name!r}; the kits are {', '.join(KNOWN)}")
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        raise KitError(f"kit {name}: description {path} is missing")
    try:
        kit = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"kit {name}: {path} can't be read: {error}") from None
    for key in ("pdk", "extraction", "devices", "models", "limits"):
        if key not in kit:
            raise KitError(f"kit {name}: {path} has no {key}")
    kit["name"] = name
    kit["root"] = pdk_root() / kit["pdk"]
    return kit
