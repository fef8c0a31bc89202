# ============================================================================
# test_ports.py   Pin order of amp3 in netlist and benches
# ============================================================================
import re
from pathlib import Path

import pytest

from segnest import render as renderer
from segnest import units
from segnest.block import CL_F as LOAD_F
from segnest.block import IBIAS_A, PORTS

ROOT    = Path(__file__).resolve().parent.parent
GROUND  = "0"


# ----------------------------------------------------------------------------
# Deck reading
# ----------------------------------------------------------------------------
def spice_number(text):
    try:
        return units.spice_number(text)
    except units.UnitError:
        return None


def statements(text):
    """Joined, comment-free lines of a deck after its title line, with the scope of each."""
    lines = []
    for raw in text.splitlines()[1:]:
        line = re.split(r";|\s\$\s|\s\$$", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    scope, control, result = None, False, []
    for line in lines:
        # Collapse brace expressions first, so spaces inside them do not split tokens.
        line = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match.group(0)), line.lower())
        tokens = line.split()
        keyword = tokens[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            scope = tokens[1]
        elif keyword == ".ends":
            scope = None
        else:
            result.append((scope, tokens))
    return result


def instance_nodes(tokens):
    """Nodes and subcircuit name of an X line, parameters dropped."""
    words = []
    for token in tokens[1:]:
        if token == "params:" or "=" in token:
            break
        words.append(token)
    return words[:-1], words[-1] if words else None


def source_value(tokens):
    """DC value of a V or I line as text, or None."""
    rest = tokens[3:]
    if rest and rest[0] == "dc":
        rest = rest[1:]
    if not rest or rest[0] in ("ac", "distof1", "distof2") or "(" in rest[0]:
        return None
    return rest[0]


class Nets:
    """Nodes joined through 0 V sources, which a bench uses as ammeters and probes."""

    def __init__(self, elements):
        self.parent = {}
        for tokens in elements:
            if tokens[0].startswith("v") and len(tokens) >= 4:
                value = source_value(tokens)
                if value is not None and spice_number(value) == 0.0:
                    self.join(tokens[1], tokens[2])

    def find(self, node):
        node = GROUND if node == "gnd" else node
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def same(self, first, second):
        return self.find(first) == self.find(second)


def role_errors(nodes, elements):
    """Reasons why the six nodes of an amp3 instance do not match the pin roles."""
    if len(nodes) != len(PORTS):
        return [f"{len(nodes)} nodes, amp3 has {len(PORTS)} pins"]
    node = dict(zip(PORTS, nodes))
    nets = Nets(elements)
    errors = []

    # supply
    supplies = [tokens for tokens in elements
                if tokens[0].startswith("v") and len(tokens) >= 4
                and ((source_value(tokens) or "") == "{vdd}" or spice_number(source_value(tokens) or "") == 1.2)]
    if not supplies:
        errors.append("no supply source of {vdd} or 1.2 V")
    elif not any(nets.same(tokens[1], node["VDD"]) and nets.same(tokens[2], GROUND) for tokens in supplies):
        errors.append(f"node {node['VDD']} on VDD is not the supply node")

    # ground
    if not nets.same(node["VSS"], GROUND):
        errors.append(f"node {node['VSS']} on VSS is not ground")

    # inputs
    for pin in ("INP", "INN"):
        if nets.same(node[pin], GROUND) or any(nets.same(node[pin], tokens[1]) for tokens in supplies):
            errors.append(f"node {node[pin]} on {pin} is a supply rail")

    # load
    loads = [tokens for tokens in elements if tokens[0].startswith("c") and len(tokens) >= 4
             and (nets.same(tokens[1], node["OUT"]) or nets.same(tokens[2], node["OUT"]))]
    if not loads:
        errors.append(f"node {node['OUT']} on OUT carries no capacitor")
    elif not any(tokens[3].startswith("{") or spice_number(tokens[3]) == pytest.approx(LOAD_F)
                 for tokens in loads):
        errors.append(f"no 10 pF load on node {node['OUT']} (OUT)")

    # reference current
    references = [tokens for tokens in elements if tokens[0].startswith("i") and len(tokens) >= 4
                  and nets.same(tokens[2], node["IBIAS"]) and nets.same(tokens[1], node["VDD"])]
    if not references:
        errors.append(f"no current source from VDD into node {node['IBIAS']} (IBIAS)")
    elif not any((source_value(tokens) or "").startswith("{")
                 or spice_number(source_value(tokens) or "") == pytest.approx(IBIAS_A)
                 for tokens in references):
        errors.append(f"reference into node {node['IBIAS']} (IBIAS) is not 10 uA")
    return errors


def amp3_instances(text):
    found = []
    elements = [tokens for scope, tokens in statements(text) if scope is None]
    for scope, tokens in statements(text):
        if tokens[0].startswith("x"):
            nodes, subckt = instance_nodes(tokens)
            if subckt == "amp3":
                found.append((scope, tokens[0], nodes, elements))
    return found


def find_benches():
    decks = sorted(path for pattern in ("*.sp", "*.spice", "*.cir")
                   for path in (ROOT / "benches").rglob(pattern))
    found = []
    for deck in decks:
        for scope, name, nodes, elements in amp3_instances(deck.read_text()):
            found.append(pytest.param(scope, nodes, elements,
                                      id=f"{deck.relative_to(ROOT).as_posix()}:{name}"))
    return found


BENCHES = find_benches()


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def subckt_ports(text):
    for line in text.splitlines():
        tokens = line.split()
        if [token.lower() for token in tokens[:2]] == [".subckt", "amp3"]:
            return tokens[2:]
    return None


def test_rendered_ports(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert subckt_ports(renderer.render("sizes/amp3.toml")) == PORTS


def test_committed_ports():
    assert subckt_ports((ROOT / "netlists" / "amp3.spice").read_text()) == PORTS


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def test_benches_found():
    assert BENCHES, "no bench under benches/ instantiates amp3"


@pytest.mark.parametrize("scope, nodes, elements", BENCHES)
def test_bench_roles(scope, nodes, elements):
    assert scope is None, f"amp3 placed inside .subckt {scope}, roles are read at the top level only"
    assert role_errors(nodes, elements) == []


# ----------------------------------------------------------------------------
# Role check on small decks
# ----------------------------------------------------------------------------
GOOD_DECK = """amp3 follower
.param vdd=1.2
vdd   vdd  0     {vdd}
vidd  vdd  vdda  0
vcm   inp  0     dc 0.6 ac 1
ibias vdd  ibias 10u
cl    out  0     10p
xdut  vdda 0     inp out out ibias amp3
.end
"""


def roles(deck):
    (instance,) = amp3_instances(deck)
    return role_errors(instance[2], instance[3])


def test_good_deck():
    assert roles(GOOD_DECK) == []


def test_rails_swapped():
    errors = roles(GOOD_DECK.replace("xdut  vdda 0 ", "xdut  0 vdda "))
    assert "node 0 on VDD is not the supply node" in errors
    assert "node vdda on VSS is not ground" in errors


def test_out_and_ibias_swapped():
    errors = roles(GOOD_DECK.replace("inp out out ibias amp3", "inp out ibias out amp3"))
    assert "node ibias on OUT carries no capacitor" in errors
    assert "no current source from VDD into node out (IBIAS)" in errors


def test_load_missing():
    errors = roles(GOOD_DECK.replace("cl    out  0     10p\n", ""))
    assert errors == ["node out on OUT carries no capacitor"]


def test_load_wrong():
    errors = roles(GOOD_DECK.replace("10p", "1p"))
    assert errors == ["no 10 pF load on node out (OUT)"]


def test_five_nodes():
    errors = roles(GOOD_DECK.replace(" ibias amp3", " amp3"))
    assert errors == ["5 nodes, amp3 has 6 pins"]


def test_continuation_and_parameters():
    deck = GOOD_DECK.replace("xdut  vdda 0     inp out out ibias amp3",
                             "xdut  vdda 0 inp\n+ out out ibias amp3 params: gain={2 * 3}")
    assert roles(deck) == []


def test_input_on_rail():
    errors = roles(GOOD_DECK.replace("vdda 0     inp out", "vdda 0     0 out"))
    assert errors == ["node 0 on INP is a supply rail"]


@pytest.mark.parametrize("text, value", [("10p", 10e-12), ("1.2", 1.2), ("10u", 10e-6),
                                         ("1meg", 1e6), ("0v", 0.0), ("{vdd}", None)])
def test_spice_number(text, value):
    assert spice_number(text) == (None if value is None else pytest.approx(value))
