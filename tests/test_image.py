import subprocess
import sys

import pytest

from tatrom.image import (ImageError, PATTERNS, address_faults, build_image, cell_bit, coverage_problems, load_hex,
                          read_order, removable_codings, undetected_faults, ROOT)


@pytest.fixture
def words():
    return load_hex(ROOT / "data" / "image.hex")


def test_read_order_covers_rows_groups_patterns(words):
    assert coverage_problems(words, read_order()) == []


def test_every_decoder_fault_changes_a_word(words):
    assert undetected_faults(words, read_order()) == []


def test_image_holds_the_four_patterns(words):
    assert set(words) == set(PATTERNS)


def test_bit_to_column_mapping(words):
    # bit b of the word at row r, group g is the cell at column 4b + g
    addr = 4 * 3 + 2
    for bit in range(4):
        assert cell_bit(words, 3, 4 * bit + 2) == (words[addr] >> bit) & 1


def test_a_rotation_that_leaves_a_group_on_one_pattern_is_refused(words):
    order = [4 * row + row % 4 for row in range(16)]
    assert any("not all four patterns" in p for p in coverage_problems(words, order))


def test_a_decoder_that_ignores_the_address_is_caught(words):
    stuck = dict(address_faults())["ADDR5 stuck at 0"]
    assert any(words[stuck(a)] != words[a] for a in read_order())


def test_short_image_fails(tmp_path):
    path = tmp_path / "short.hex"
    path.write_text("0\nF\n")
    with pytest.raises(ImageError):
        load_hex(path)


def test_garbled_word_fails(tmp_path):
    path = tmp_path / "bad.hex"
    path.write_text("0\n" * 63 + "G\n")
    with pytest.raises(ImageError):
        load_hex(path)


def test_committed_image_is_the_generated_one(words):
    assert words == build_image(read_order())


def test_unread_words_hold_every_coding_that_coverage_allows(words):
    assert removable_codings(words, read_order()) == []


def test_unread_words_are_coded_on_every_bitline(words):
    read = set(read_order())
    for col in range(16):
        coded = sum(cell_bit(words, row, col) for row in range(16))
        unread = sum(1 for row in range(16) if 4 * row + col % 4 not in read)
        assert coded >= unread


def test_a_zeroed_unread_word_is_found(words):
    read = set(read_order())
    spare = next(a for a in range(64) if a not in read and words[a] == 0xF)
    zeroed = words[:spare] + [0x0] + words[spare + 1:]
    assert (spare, 0xF) in removable_codings(zeroed, read_order())


def run_array(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "make_array.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_full_load_image_codes_all_sixteen_drains(tmp_path):
    output = tmp_path / "full.spice"
    result = run_array("--load-only", ROOT / "tests" / "cases" / "image_all_ones.hex", output)
    assert result.returncode == 0, result.stderr
    drains = [line.split()[1] for line in output.read_text().splitlines() if line.startswith("Xc")]
    for col in range(16):
        assert sum(1 for d in drains if d.startswith(f"bl{col}_")) == 16


def test_full_load_image_is_refused_as_a_read_image(tmp_path):
    result = run_array(ROOT / "tests" / "cases" / "image_all_ones.hex", tmp_path / "full.spice")
    assert result.returncode != 0
    assert "pattern" in result.stderr


def subckt_ports(text):
    line = next(line for line in text.splitlines() if line.startswith(".subckt rom_array "))
    return line.split()[2:]


def reference_gates(text):
    cells = [line.split() for line in text.splitlines() if line.startswith("Xref")]
    return {fields[0]: fields[2] for fields in cells}


@pytest.mark.parametrize("load_only", [False, True])
def test_reference_cell_sits_on_its_own_wordline(tmp_path, load_only):
    output = tmp_path / "array.spice"
    image = ROOT / "tests" / "cases" / "image_all_ones.hex" if load_only else ROOT / "data" / "image.hex"
    result = run_array(*(["--load-only"] if load_only else []), image, output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    ports = subckt_ports(text)
    assert ports == [f"WL{r}" for r in range(16)] + ["RWL"] + [f"BL{c}" for c in range(16)] + ["RBL", "VDD", "VSS"]
    gates = reference_gates(text)
    assert len(gates) == 16
    assert gates.pop("Xref0") == "RWL"
    assert set(gates.values()) == {"VSS"}


def test_no_cell_gate_is_tied_to_the_supply(tmp_path):
    output = tmp_path / "array.spice"
    assert run_array(ROOT / "data" / "image.hex", output).returncode == 0
    gates = [line.split()[2] for line in output.read_text().splitlines() if line.startswith("X")]
    assert len(gates) == 16 * 16 + 16
    assert "VDD" not in gates
