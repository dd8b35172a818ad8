"""Rule table and row template, as the generators and tests read them.

The rule table is written by cadmux.rules from the kit's documents and the template holds
the library's own choices. Generators take every dimension from these two files.
"""

import os
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULES_FILE = ROOT / "tech" / "sg13g2_rules.toml"
TEMPLATE_FILE = ROOT / "tech" / "template.toml"

# Database unit and drawing grid in um (SG13G2 Layout Rules, section 3.1)
DBU = 0.001
GRID = 0.005

# Slack when comparing lengths in um that went through floating-point arithmetic
EPSILON = 1e-9

# Kit layers (layer, datatype), as the kit's KLayout map names them
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


class TechError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    section: str
    text: str


def _read_toml(path):
    if not path.is_file():
        raise TechError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise TechError(f"{path} can't be read: {error}") from error


@lru_cache(maxsize=None)
def rule_table(path=RULES_FILE):
    data = _read_toml(Path(path))
    rows = data.get("rule")
    if not rows:
        raise TechError(f"{path} has no [[rule]] rows")
    table = {}
    for row in rows:
        try:
            rule = Rule(row["name"], float(row["value"]), str(row["section"]), str(row["text"]))
        except (KeyError, TypeError, ValueError) as error:
            raise TechError(f"{path}: bad rule row {row!r}") from error
        table[rule.name] = rule
    return table


def rule(name):
    """Value of one rule in um; an unknown name is an error, never a default."""
    table = rule_table()
    if name not in table:
        raise TechError(f"rule {name} is not in {RULES_FILE.name}")
    return table[name].value


@lru_cache(maxsize=None)
def template(path=TEMPLATE_FILE):
    return _read_toml(Path(path))


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    return Path(root)
