import pytest

from tatrom.image import (ImageError, PATTERNS, address_faults, cell_bit, coverage_problems, load_hex,
                          read_order, undetected_faults, ROOT)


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
