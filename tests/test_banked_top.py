"""Tests that the banked macro of the read benches is the product's macro"""

import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "benches" / "include"
BANKS = {"squef_lsread": "bank_lsread.inc", "squef_lsprog": "bank_lsprog.inc", "squef_lscmp": "bank_lscmp.inc"}
HELD = {"squef_lsprog": "held_lsprog.inc", "squef_lscmp": "held_lscmp.inc"}


def subcircuits(path):
    """Each subcircuit of a netlist file: its ports and its element lines, continuations joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.split(";")[0])
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = {"ports": words[2:], "elements": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current]["elements"].append(words)
    if not found:
        raise ValueError(f"{path}: no subcircuit")
    return found


def flattened(top, banks):
    """The elements of a top with every bank instance replaced by the bank's own elements."""
    elements = []
    for words in top["elements"]:
        kind = words[-1].lower()
        if kind in banks:
            nets = words[1:-1]
            ports = banks[kind]["ports"]
            assert nets == ports, f"{words[0]} does not take the bank's ports in order"
            elements += banks[kind]["elements"]
        else:
            elements.append(words)
    return Counter(" ".join(words) for words in elements)


def test_banked_top_flattens_to_the_product():
    product = subcircuits(ROOT / "ip" / "squef_top.sp")["squef_top"]
    banked = subcircuits(INCLUDE / "top_banked.inc")["squef_top"]
    banks = {name: subcircuits(INCLUDE / file)[name] for name, file in BANKS.items()}
    print(f"product {len(product['elements'])} elements, banked top {len(banked['elements'])}")
    assert banked["ports"] == product["ports"]
    assert flattened(banked, banks) == Counter(" ".join(words) for words in product["elements"])


def test_held_banks_keep_the_ports():
    for name, file in HELD.items():
        held = subcircuits(INCLUDE / file)[name]
        bank = subcircuits(INCLUDE / BANKS[name])[name]
        assert held["ports"] == bank["ports"], file
        assert all(words[0].lower().startswith("r") for words in held["elements"]), file


def test_a_changed_line_is_caught():
    product = subcircuits(ROOT / "ip" / "squef_top.sp")["squef_top"]
    banked = subcircuits(INCLUDE / "top_banked.inc")["squef_top"]
    banks = {name: subcircuits(INCLUDE / file)[name] for name, file in BANKS.items()}
    for words in banks["squef_lsprog"]["elements"]:
        if words[0] == "xls_slen3":
            words[5] = "SLEN4_H"
    assert flattened(banked, banks) != Counter(" ".join(words) for words in product["elements"])


def test_a_file_without_subcircuits_fails(tmp_path):
    path = tmp_path / "empty.inc"
    path.write_text("* nothing\nr1 a b 1k\n")
    with pytest.raises(ValueError):
        subcircuits(path)
