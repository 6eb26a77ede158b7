import pytest

from ulpmemtest.synth.netlist import read_cdl
from ulpmemtest.synth.recipe import RecipeError, check_ports, load_recipe
from ulpmemtest.synth.cell import synth_cell


def test_port_missing_from_recipe_stops_synthesis(project):
    (project / "cells" / "ulm_nor2_x1.py").write_text('pins = ["A", "Y"]\n')
    with pytest.raises(RecipeError, match="port B of ulm_nor2_x1 is not in pins"):
        synth_cell("ulm_nor2_x1", "cpsat", project, project / "build")
    assert not list((project / "build").rglob("*.gds"))


def test_pin_that_is_no_port_fails(project):
    recipe = load_recipe(project / "cells" / "ulm_inv_x1.py")
    recipe.pins = ["A", "Y", "Z"]
    with pytest.raises(RecipeError, match="pin Z is not a port"):
        check_ports(recipe, read_cdl(project / "cdl" / "ulm_inv_x1.cdl"))


@pytest.mark.parametrize("text, message", [
    ("pins = ['A', 'Y']\ncolour = 'red'\n", "unknown setting colour"),
    ("pins = ['A', 'Y']\ntracks = [1, 6]\n", "outside the free tracks"),
    ("kind = 'fill'\n", "needs sites"),
    ("kind = 'ram'\nsites = 1\n", "kind must be one of"),
    ("pins = ['A', \n", "ulm_inv_x1.py"),
])
def test_bad_recipe_fails(project, text, message):
    (project / "cells" / "ulm_inv_x1.py").write_text(text)
    with pytest.raises(RecipeError, match=message):
        load_recipe(project / "cells" / "ulm_inv_x1.py")


def test_missing_recipe_fails(project):
    with pytest.raises(RecipeError, match="no recipe"):
        load_recipe(project / "cells" / "ulm_none.py")
