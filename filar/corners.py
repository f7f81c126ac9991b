"""Corner headers for plain ngspice runs"""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "filar_twin.limits.toml"

MOS_SECTION = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
DIODE_SECTION = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


def corners():
    """Return the corner table of the locked limits, keyed by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner(name):
    table = corners()
    if name not in table:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(table)}")
    return table[name]


def parse_overrides(items):
    """Return the corner fields that FIELD=VALUE items replace; raise ValueError on a garbled item."""
    overrides = {}
    for item in items:
        key, _, value = item.partition("=")
        if not key or not value:
            raise ValueError(f"--at needs FIELD=VALUE, not {item!r}")
        overrides[key] = float(value) if key in ("vdd", "temp") else value
    return overrides


def label(name, overrides):
    """Return a run folder's name for a corner with some fields replaced."""
    return name + "".join(f"-{key}{value:g}" if isinstance(value, float) else f"-{key}{value}"
                          for key, value in overrides.items())


def header(name, kit_root, overrides=None):
    """Return the model, temperature and parameter lines of one corner.

    overrides replaces fields of the corner (process, vdd, temp, res, cap, hbt), for the runs at
    the crossings of the specification's ranges.
    """
    spec = dict(corner(name))
    for key, value in (overrides or {}).items():
        if key not in ("process", "vdd", "temp", "res", "cap", "hbt"):
            raise KeyError(f"a corner has no field {key!r}")
        spec[key] = value
    if spec["process"] not in MOS_SECTION:
        raise KeyError(f"unknown process {spec['process']!r}")
    models = Path(kit_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = spec["process"]
    res = spec.get("res", "typ")
    cap = spec.get("cap", "typ")
    hbt = spec.get("hbt", "typ")
    label = name + "".join(f" {key}={value}" for key, value in (overrides or {}).items())
    lines = [
        f"* corner {label}",
        f".lib {models}/cornerMOSlv.lib {MOS_SECTION[process]}",
        f".lib {models}/cornerMOShv.lib {MOS_SECTION[process]}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib {DIODE_SECTION[process]}",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
    ]
    for key, value in spec.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"
