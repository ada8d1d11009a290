"""Model headers for the locked corners, for the project's own design decks."""

import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"
KITS = ("sky130A",)
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")


class KitError(Exception):
    pass


def corners(path=LIMITS):
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    return {entry["name"]: entry for entry in table["corner"]}


def corner(name, path=LIMITS):
    known = corners(path)
    if name not in known:
        raise KitError(f"there is no corner {name!r}; the corners are {', '.join(known)}")
    return known[name]


def library(kit):
    if kit not in KITS:
        raise KitError(f"kit {kit!r} is not on this machine; the kits are {', '.join(KITS)}")
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), kit, "libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise KitError(f"{path} is missing, so kit {kit} can't be simulated")
    return path


def device(name):
    if name not in DEVICES:
        raise KitError(f"device {name!r} is not one of {', '.join(DEVICES)}")
    return f"sky130_fd_pr__{name}"


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise KitError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = line.split()
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1].strip(chr(34))}"
        elif line.startswith("."):
            yield line


def header(corner_name, kit="sky130A"):
    """Model cards, .temp and the vdd parameter of one locked corner.

    The kit pairs its resistor and capacitor corners with typical transistors only, so the
    passive corner is swapped into the transistor section by name.
    """
    entry = corner(corner_name)
    lines = list(_section(library(kit), entry["process"]))
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    text = "\n".join(lines)
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return f"{text}\n.temp {entry['temp']}\n.param vdd={entry['vdd']}\n"


if __name__ == "__main__":
    import sys

    try:
        print(header(*sys.argv[1:3]), end="")
    except (KitError, TypeError) as error:
        sys.exit(f"kit: {error}")
