import subprocess
import sys

import pytest

from tatrom.image import (GROUPS, LINES_1K, PATTERNS, READS_1K, ROOT, WORDS_1K, address, address_faults_1k,
                          build_image_1k, cell_bit, coverage_problems_1k, lines, load_hex, read_order_1k,
                          undetected_faults)


@pytest.fixture
def words():
    return load_hex(ROOT / "data" / "image_1k.hex", WORDS_1K)


@pytest.fixture
def order():
    return read_order_1k()


def test_committed_image_is_the_generated_one(words, order):
    assert words == build_image_1k(order)


def test_read_order_covers_lines_groups_and_patterns(words, order):
    assert coverage_problems_1k(words, order) == []


def test_every_decoder_fault_changes_a_word(words, order):
    assert undetected_faults(words, order, address_faults_1k()) == []


def test_every_high_line_holds_the_patterns_in_every_group(words):
    for high in range(LINES_1K):
        for group in range(GROUPS):
            block = [words[address(LINES_1K * high + low, group)] for low in range(LINES_1K)]
            assert sorted(w for w in block if w in PATTERNS) == sorted(PATTERNS)


def test_other_words_are_calibration_words(words, order):
    others = [w for w in words if w not in PATTERNS]
    assert len(others) == WORDS_1K - LINES_1K * GROUPS * len(PATTERNS)
    assert len(set(others)) > 4


def test_a_repeated_low_line_is_refused(words, order):
    high, low, group = lines(order[1])
    moved = order[:1] + [address(LINES_1K * high + lines(order[0])[1], group)] + order[2:]
    problems = coverage_problems_1k(build_image_1k(moved), moved)
    assert any("low predecoded lines" in p for p in problems)


def test_a_group_read_once_is_refused(order):
    high, low, group = lines(order[0])
    moved = [address(LINES_1K * high + low, (group + 1) % GROUPS)] + order[1:]
    problems = coverage_problems_1k(build_image_1k(moved), moved)
    assert any(p.startswith(f"group {group} read 1 times") for p in problems)


def test_a_rotation_that_holds_a_bit_still_is_refused(words, order):
    swapped = order[:2] + [order[3], order[2]] + order[4:]
    problems = coverage_problems_1k(words, swapped)
    assert any("rotation" in p for p in problems)


def test_a_short_order_is_refused(words, order):
    assert any(f"expected {READS_1K}" in p for p in coverage_problems_1k(words, order[:-1]))


def test_a_pattern_missing_from_a_block_is_refused(words, order):
    read = set(order)
    spare = next(address(row, 0) for row in range(LINES_1K)
                 if words[address(row, 0)] == 0xF and address(row, 0) not in read)
    broken = words[:spare] + [0xE] + words[spare + 1:]
    assert any("does not hold each pattern" in p for p in coverage_problems_1k(broken, order))


def run_array(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "make_array.py"), "--1k", *map(str, args)],
                          capture_output=True, text=True)


def cells(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_array_codes_the_image(tmp_path, words):
    output = tmp_path / "array.spice"
    result = run_array(ROOT / "data" / "image_1k.hex", output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    ports = next(line for line in text.splitlines() if line.startswith(".subckt")).split()[1:]
    assert ports == (["rom_array_1k"] + [f"WL{r}" for r in range(64)] + ["RWL"]
                     + [f"BL{c}" for c in range(16)] + ["RBL", "VDD", "VSS"])
    drains = {fields[0]: fields[1] for fields in cells(text)}
    for row in (0, 37, 63):
        for col in range(16):
            assert drains[f"Xc{row}_{col}"].startswith("bl") == bool(cell_bit(words, row, col))


def test_full_array_codes_every_drain_and_one_reference_cell(tmp_path):
    output = tmp_path / "full.spice"
    result = run_array("--all-coded", output)
    assert result.returncode == 0, result.stderr
    found = cells(output.read_text())
    data = [fields for fields in found if fields[0].startswith("Xc")]
    assert len(data) == 64 * 16 and all(fields[1].startswith("bl") for fields in data)
    reference = {fields[0]: fields[2] for fields in found if fields[0].startswith("Xref")}
    assert len(reference) == 64
    assert reference.pop("Xref0") == "RWL"
    assert set(reference.values()) == {"VSS"}


def test_a_256_bit_image_is_refused(tmp_path):
    result = run_array(ROOT / "data" / "image.hex", tmp_path / "array.spice")
    assert result.returncode != 0
    assert "expected 256" in result.stderr
