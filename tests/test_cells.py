"""The IP's cells hold kit devices only"""

import re

import pytest

from filar import ngspice

CELLS = ("pfd", "cp", "lpf", "vco_stage", "vco_bias", "vco_bank", "vco_buffer", "vco_doubler",
         "div", "drv", "dcd")
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "cparasitic"}
HAND_LEVELS = ("vco.spice", "filar_twin.spice")


def instances(text):
    """Yield (name, model) for every element line of a netlist."""
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        plain = [field for field in fields[1:] if "=" not in field]
        yield fields[0], plain[-1].lower() if plain else ""


def allowed_models():
    library = ngspice.stdcell_library().read_text()
    kit_cells = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", library, re.M)}
    return KIT_DEVICES | kit_cells | set(CELLS) | {"vco"}


@pytest.mark.parametrize("cell", CELLS)
def test_leaf_is_kit_devices_and_kit_cells(cell):
    path = ngspice.NETLIST_DIR / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; make netlist writes it"
    allowed = allowed_models()
    found = list(instances(path.read_text()))
    assert found, f"{cell} has no devices"
    for name, model in found:
        assert name[0] in "xX", f"{cell}: {name} is not a kit device instance"
        assert model in allowed, f"{cell}: {name} uses {model}"


@pytest.mark.parametrize("level", HAND_LEVELS)
def test_levels_above_instance_cells_only(level):
    allowed = allowed_models()
    for name, model in instances((ngspice.HAND_SPICE / level).read_text()):
        assert name[0] in "xX", f"{level}: {name} is not a cell instance"
        assert model in allowed, f"{level}: {name} uses {model}"


def test_no_multiplier_on_own_cells():
    print("m= other than 1 on a project cell can be dropped by ngspice")
    own = set(CELLS) | {"vco"}
    texts = [(ngspice.HAND_SPICE / level).read_text() for level in HAND_LEVELS]
    texts += [(ngspice.NETLIST_DIR / f"{cell}.spice").read_text() for cell in CELLS]
    for text in texts:
        for line in text.splitlines():
            fields = line.split()
            if fields and fields[0][0] in "xX":
                plain = [field for field in fields[1:] if "=" not in field]
                if plain and plain[-1].lower() in own:
                    assert not re.search(r"\bm\s*=\s*(?!1\b)", line), line
