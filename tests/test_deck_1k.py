import pytest

from tatrom.deck_1k import DeckError, convert, logical_lines
from tatrom.image import ROOT
from tatrom.stimulus import stimulus


def converted(name):
    return convert((ROOT / "benches" / f"{name}.sp").read_text(), f"benches/{name}.sp")


def instance(text, name):
    for line, _ in logical_lines(text):
        if line.split() and line.split()[0] == name:
            return line.split()
    raise AssertionError(f"no {name}")


def test_the_array_gets_64_rows_with_the_added_ones_off():
    text = converted("psrr")
    words = instance(text, "xarray")
    assert words[-1] == "rom_array_1k"
    assert words[1] == "wl0" and words[2:65] == ["wl_off"] * 63
    assert words[65] == "vdd" and words[66:68] == ["bl0", "bl1"]
    assert ".include $ROOT/build/spice/rom_array_1k_full.spice" in text
    assert "rom_array_full.spice" not in text


def test_the_macro_gets_two_address_pins_and_every_wordline_is_saved():
    text = converted("read")
    words = instance(text, "XDUT")
    assert words[-1] == "tatrom_1k"
    assert words[4:12] == [f"addr{bit}" for bit in range(8)]
    assert words[12] == "sae_dly0"
    assert "v(xdut.wl63)" in text
    assert text.count(".include $ROOT/spice/row_decoder") == 2
    assert ".include $ROOT/build/spice/read_stimulus_1k.spice" in text


def test_a_deck_that_sets_its_own_address_drives_all_eight_bits():
    text = converted("standby")
    assert "Va7 a7_src 0 {vdd*(floor(zero_address/128) - 2*floor(zero_address/256))}" in text
    assert "Ra6 a6_src addr6 50" in text
    assert instance(text, "XREAD")[4:12] == [f"addr{bit}" for bit in range(8)]


def test_unchanged_lines_keep_their_continuations():
    assert "\n+ 10n 0 10.2n {vdd}" in converted("standby")


def test_a_netlist_without_a_1k_form_fails():
    with pytest.raises(DeckError, match="no 1-kbit counterpart"):
        convert("* title\n.include $ROOT/build/spice/edge_stimulus.spice\nX1 a b tatrom\n", "deck")


def test_a_deck_without_the_macro_or_array_fails():
    with pytest.raises(DeckError, match="no instance"):
        convert("* title\n.include $ROOT/spice/tatrom.spice\nR1 a 0 1k\n", "deck")


def test_the_1k_stimulus_drives_eight_address_pins():
    text = stimulus([221, 32], n_wake=40, size="1k")
    assert "Raddr7 addr7_src addr7 50" in text
    assert "Vaddr8" not in text
    assert "Vaddr6" not in stimulus([15, 57], n_wake=40)
