import re
import shlex
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT

DECKS = sorted((ROOT / "benches").glob("*/*.sp"))
WRITTEN = [deck for deck in DECKS if deck.read_text().startswith("* Written by `")]


def generator_command(deck):
    match = re.match(r"\* Written by `([^`]+)`", deck.read_text())
    command = shlex.split(match[1])
    assert command[:2] == ["python3", "benches/flop/chains.py"]
    return [sys.executable, *command[1:]]


# GENERATED DECKS
def test_chain_decks_are_generated():
    assert {deck.name for deck in WRITTEN} == {"chain_sweep.sp", "chain_fine_125C.sp", "chain_fine_m40C.sp"}


@pytest.mark.parametrize("deck", WRITTEN, ids=lambda deck: deck.name)
def test_generated_deck_equals_its_generator_output(deck):
    written = subprocess.run(generator_command(deck), cwd=ROOT, capture_output=True, text=True, check=True)
    assert written.stdout == deck.read_text()


def test_generator_refuses_a_garbled_ramp():
    done = subprocess.run([sys.executable, "benches/flop/chains.py", "250x"], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode != 0


# CORNERS FROM OUTSIDE
@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: f"{deck.parent.name}/{deck.name}")
def test_no_deck_names_its_corner(deck):
    lines = [line.strip().lower() for line in deck.read_text().splitlines()]
    assert not [line for line in lines if line.startswith((".lib", ".temp", ".include"))]


def test_every_design_deck_is_a_bench():
    config = tomllib.loads((ROOT / "signoff/ulm_design.toml").read_text())
    listed = {ROOT / bench["deck"] for bench in config["bench"]}
    assert all(path.is_file() for path in listed)
    used = set()
    for name in ("ulm.toml", "ulm_corners.toml"):
        used |= {ROOT / bench["deck"] for bench in tomllib.loads((ROOT / "signoff" / name).read_text())["bench"]
                 if "deck" in bench}
    unlisted = [deck for deck in DECKS if deck not in listed | used and deck.parent.name != "review"]
    assert not unlisted
