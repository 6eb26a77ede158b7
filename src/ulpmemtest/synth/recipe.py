"""Layout intent of one cell, read from cells/CELL.py."""

from dataclasses import dataclass, field
from pathlib import Path

from . import template

KINDS = ("logic", "tap", "fill")
KEYS = {"kind", "pins", "sites", "tracks"}


class RecipeError(Exception):
    pass


@dataclass
class Recipe:
    name: str
    kind: str = "logic"
    pins: list = field(default_factory=list)
    sites: int | None = None
    tracks: tuple = template.FREE_TRACKS
    path: str = ""


def load_recipe(path):
    path = Path(path)
    if not path.is_file():
        raise RecipeError(f"{path}: no recipe")
    namespace = {}
    try:
        exec(compile(path.read_text(), str(path), "exec"), namespace)
    except Exception as error:  # a recipe is plain assignments
        raise RecipeError(f"{path}: {error}") from error
    values = {key: value for key, value in namespace.items() if not key.startswith("__")}
    unknown = set(values) - KEYS
    if unknown:
        raise RecipeError(f"{path}: unknown setting {', '.join(sorted(unknown))}")
    recipe = Recipe(path.stem, path=str(path), **values)
    if recipe.kind not in KINDS:
        raise RecipeError(f"{path}: kind must be one of {', '.join(KINDS)}")
    if recipe.kind != "logic" and not recipe.sites:
        raise RecipeError(f"{path}: a {recipe.kind} cell needs sites")
    bad = [track for track in recipe.tracks if track not in template.FREE_TRACKS]
    if bad:
        raise RecipeError(f"{path}: tracks {bad} are outside the free tracks")
    recipe.tracks = tuple(recipe.tracks)
    return recipe


def check_ports(recipe, subckt):
    ports = [port for port in subckt.ports if port not in ("VDD", "VSS")]
    if "VDD" not in subckt.ports or "VSS" not in subckt.ports:
        raise RecipeError(f"{subckt.path}: {subckt.name} must have VDD and VSS ports")
    missing = [port for port in ports if port not in recipe.pins]
    if missing:
        raise RecipeError(f"{recipe.path}: port {', '.join(missing)} of {subckt.name} is not in pins")
    extra = [pin for pin in recipe.pins if pin not in ports]
    if extra:
        raise RecipeError(f"{recipe.path}: pin {', '.join(extra)} is not a port of {subckt.name}")
