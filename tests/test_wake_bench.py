import re

import pytest

from tatrom import timing
from tatrom.image import ROOT

DECK = ROOT / "benches" / "wake.sp"
TOP = ROOT / "spice" / "tatrom.spice"
DECODER = ROOT / "spice" / "row_decoder.spice"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def statements(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def deck_parameters(path=DECK):
    values = {}
    for line in statements(path):
        if not line.lower().startswith(".param "):
            continue
        for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line[len(".param "):]):
            if value.startswith("{"):
                expression = re.sub(r"(\d)([fpnum])\b", lambda m: f"{m.group(1)}*{SCALE[m.group(2)]}",
                                    value[1:-1])
                values[name] = eval(expression, {"__builtins__": {}}, dict(values))
            else:
                values[name] = number(value)
    return values


def instance_nodes(path, name):
    found = [line.split()[1:-1] for line in statements(path) if line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise ValueError(f"{path}: expected one instance {name}, found {len(found)}")
    return [node.upper() for node in found[0]]


def subckt_ports(path, name):
    found = [line.split()[2:] for line in statements(path)
             if line.lower().startswith(".subckt ") and line.split()[1].lower() == name.lower()]
    if len(found) != 1:
        raise ValueError(f"{path}: expected one .subckt {name}, found {len(found)}")
    return [port.upper() for port in found[0] if "=" not in port]


def test_wake_count_is_the_rtl_count():
    assert deck_parameters()["wake_clocks"] == timing.wake_clocks()


def test_pd_and_wake_edges_follow_the_clock_plan():
    values = deck_parameters()
    ns = 1e-9
    pd_clock = 5
    assert values["clock"] == pytest.approx(timing.CLOCK_NS * ns)
    assert values["edge"] == pytest.approx(timing.EDGE_NS * ns)
    assert values["pd_fall"] == pytest.approx((timing.fall(pd_clock) + 1.0) * ns)
    assert values["sync_rise"] == pytest.approx(timing.rise(pd_clock + timing.SYNC_CLOCKS) * ns)
    wake = timing.rise(pd_clock + timing.SYNC_CLOCKS + timing.wake_clocks())
    assert values["wake_fall"] == pytest.approx(wake * ns)
    # rise 7 comes 6.5 ns after PD's fall, so 206.5 ns at 40 clocks
    assert values["wake_fall"] - values["pd_fall"] == pytest.approx((6.5 + 5 * timing.wake_clocks()) * ns)


def test_stand_ins_take_the_top_level_nets_in_order():
    assert subckt_ports(DECK, "sequencer") == instance_nodes(TOP, "XSEQ")
    assert subckt_ports(DECK, "row_decoder") == instance_nodes(TOP, "XDEC")
    assert subckt_ports(DECK, "row_decoder") == subckt_ports(DECODER, "row_decoder")


def test_deck_holds_the_top_level_without_the_replaced_blocks():
    includes = [line.split()[1] for line in statements(DECK) if line.lower().startswith(".include")]
    assert "$ROOT/spice/tatrom.spice" in includes
    assert "$ROOT/build/spice/rom_array.spice" in includes
    assert not any("sequencer" in path or "row_decoder" in path for path in includes)


def test_parameter_reader_rejects_garble(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param clock=5n wake_clocks=4O\n")
    with pytest.raises(ValueError):
        deck_parameters(deck)
    deck.write_text("* title\n.param clock=5n\n+ edge=0.2n late={clock*2 + edge}\n")
    assert deck_parameters(deck)["late"] == pytest.approx(10.2e-9)
    with pytest.raises(ValueError):
        instance_nodes(deck, "XSEQ")
