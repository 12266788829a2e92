"""Layer numbers of the kit, read from its KLayout layer properties."""

import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path


def layer_file():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def layers(path=None):
    """{'Metal1': (8, 0), ...} for every drawing layer of the kit; {'Metal1.text': (8, 25), ...} for the others."""
    path = Path(path) if path else layer_file()
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise SystemExit(f"cannot read the kit's layer map {path}: {error}")
    found = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].split("/")
        key = name[: -len(".drawing")] if name.endswith(".drawing") else name
        found.setdefault(key, (int(number), int(datatype)))
    if "Metal1" not in found:
        raise SystemExit(f"the kit's layer map {path} names no Metal1")
    return found
