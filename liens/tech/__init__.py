import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

TECH_DIR = Path(__file__).parent


class TechError(ValueError):
    pass


def kit_file(relative, what):
    """A file of the sky130A kit under PDK_ROOT, refused when PDK_ROOT is unset or the file is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError(f"PDK_ROOT is not set; {what} is found under $PDK_ROOT/sky130A")
    path = Path(root) / "sky130A" / relative
    if not path.is_file():
        raise TechError(f"{what} is missing: {path}")
    return path


@dataclass(frozen=True)
class Tech:
    kit: str
    dbu: float
    grid: float
    layers: dict
    rules: dict
    margins: dict
    devices: dict

    def nm(self, value):
        """A length in um as a whole number of database units."""
        return int(round(value / self.dbu))

    def rule(self, name):
        return self.nm(self.rules[name])

    def margin(self, name):
        return self.nm(self.margins[name])


def kits():
    return sorted(path.stem for path in TECH_DIR.glob("*.toml"))


def load(kit="sky130"):
    # The name is checked against the list, not against the file system, so
    # that a path such as "../tech/sky130" is refused.
    if kit not in kits():
        raise TechError(f"unknown kit {kit!r}; LIENS knows {', '.join(kits())}")
    with open(TECH_DIR / f"{kit}.toml", "rb") as handle:
        data = tomllib.load(handle)
    return Tech(
        kit=data["kit"],
        dbu=data["dbu"],
        grid=data["grid"],
        layers={name: tuple(pair) for name, pair in data["layers"].items()},
        rules=data["rules"],
        margins=data["margins"],
        devices=data["device"],
    )
