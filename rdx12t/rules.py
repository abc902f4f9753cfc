import functools
import json
import os
from pathlib import Path

DECK_JSON = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


@functools.cache
def _table():
    path = kit_root() / DECK_JSON
    if not path.is_file():
        raise RuntimeError(f"the kit's DRC rule values are missing: {path}")
    return json.loads(path.read_text())["drc_rules"]


def rule(name):
    """A rule value of the kit's DRC deck in um, by its name in the rule manual (Cnt.f)."""
    key = name.replace(".", "_")
    table = _table()
    if key not in table:
        raise KeyError(f"rule {name} is not in the kit's DRC deck")
    return float(table[key])
