# ============================================================================
# specs.py    specification rows of a sign-off configuration
# ============================================================================

import tomllib
from pathlib import Path

ROOT = Path(__file__).parent.parent


def rows(configuration):
    """The spec rows of a configuration under signoff/ and of the file it includes."""
    settings = tomllib.loads((ROOT / configuration).read_text())
    found = list(settings.get("spec", []))
    if "include" in settings:
        found += rows(settings["include"])
    return found


def bound(name, side, configuration="signoff/dac5.toml"):
    """The min or max of the one row of that name."""
    [row] = [row for row in rows(configuration) if row["name"] == name]
    return row[side]
