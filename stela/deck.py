"""Deck rendering from the templates in stela/decks."""

import os
import tomllib
from pathlib import Path

import jinja2

PACKAGE = Path(__file__).resolve().parent
SPEC = PACKAGE / "spec.toml"
CORNERS = {"tt": {"section": "tt", "vdd": 1.8, "temp": 25, "liberty": "sky130_fd_sc_hd__tt_025C_1v80.lib"}}

# simulator settings shared by every deck
SETTINGS = {"reltol": "1e-4", "tmax_ps": 5, "gmin": "1e-12"}

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(PACKAGE / "decks")),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


class DeckError(Exception):
    pass


def load_spec(path=SPEC):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    return Path(root)


def models_path(kit="sky130A"):
    path = pdk_root() / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise DeckError(f"model library not found: {path}")
    return path


def kit_liberty(corner, kit="sky130A", library="sky130_fd_sc_hd"):
    if corner not in CORNERS:
        raise DeckError(f"unknown corner {corner!r}")
    path = pdk_root() / kit / "libs.ref" / library / "lib" / CORNERS[corner]["liberty"]
    if not path.is_file():
        raise DeckError(f"kit Liberty not found: {path}")
    return path


def kit_lef(kit="sky130A", library="sky130_fd_sc_hd"):
    path = pdk_root() / kit / "libs.ref" / library / "lef" / f"{library}.lef"
    if not path.is_file():
        raise DeckError(f"kit LEF not found: {path}")
    return path


def render(template, **values):
    try:
        return _environment.get_template(template).render(**values)
    except jinja2.UndefinedError as error:
        raise DeckError(f"{template}: {error}") from None
