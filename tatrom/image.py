"""ROM image, read order and the coverage rules of the read testbench."""

import argparse
from itertools import combinations
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORDS = 64
ROWS = 16
GROUPS = 4
BITS = 4
PATTERNS = (0x0, 0xF, 0x5, 0xA)


class ImageError(ValueError):
    pass


def load_hex(path, size=WORDS):
    words = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if len(text) != 1 or text.upper() not in "0123456789ABCDEF":
            raise ImageError(f"{path}:{number}: not a four-bit hex word: {line!r}")
        words.append(int(text, 16))
    if len(words) != size:
        raise ImageError(f"{path}: {len(words)} words, expected {size}")
    return words


def address(row, group):
    return row * GROUPS + group


def split(addr):
    return addr // GROUPS, addr % GROUPS


def column(bit, group):
    return BITS * bit + group


def cell_bit(words, row, col):
    """Bit held by the cell at (row, col); 1 means the cell is coded onto its bitline."""
    group, bit = col % GROUPS, col // GROUPS
    return (words[address(row, group)] >> bit) & 1


def load_order(path, size=WORDS):
    order = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if not text.isdigit() or int(text) >= size:
            raise ImageError(f"{path}:{number}: not an address: {line!r}")
        order.append(int(text))
    return order


def read_order():
    return load_order(ROOT / "data" / "read_order.txt")


def expected_patterns():
    return [PATTERNS[i % len(PATTERNS)] for i in range(ROWS)]


def rotation_problems(got, reads):
    """The words read must follow the four patterns in rotation and move every output bit both ways twice."""
    problems = []
    if got != [PATTERNS[i % len(PATTERNS)] for i in range(reads)]:
        problems.append("the words read are not 0x0, 0xF, 0x5, 0xA in rotation")
    for bit in range(BITS):
        values = [(w >> bit) & 1 for w in got]
        rises = sum(1 for a, b in zip(values, values[1:]) if (a, b) == (0, 1))
        falls = sum(1 for a, b in zip(values, values[1:]) if (a, b) == (1, 0))
        if rises < 2 or falls < 2:
            problems.append(f"bit {bit} rises {rises} and falls {falls} times, expected 2 each")
    return problems


def coverage_problems(words, order):
    """What the sixteen reads fail to cover; empty when every rule holds."""
    problems = []
    if len(order) != ROWS:
        problems.append(f"{len(order)} reads, expected {ROWS}")
    rows = sorted(split(a)[0] for a in order)
    if rows != list(range(ROWS)):
        problems.append(f"rows read {rows} are not each row once")
    for group in range(GROUPS):
        reads = [a for a in order if split(a)[1] == group]
        if len(reads) != 4:
            problems.append(f"group {group} read {len(reads)} times, expected 4")
        seen = sorted({words[a] for a in reads})
        if seen != sorted(PATTERNS):
            problems.append(f"group {group} reads {[hex(w) for w in seen]}, not all four patterns")
    problems += rotation_problems([words[a] for a in order], ROWS)
    if any(w not in PATTERNS for w in words):
        problems.append("the image holds a word that is none of the four patterns")
    return problems


# predecoded fields as (name, lowest address bit, width): row bits 3:2 and 5:4 each
# decode one of four lines, CSEL one of four
FIELDS = (("low predecode", 2, 2), ("high predecode", 4, 2), ("CSEL", 0, 2))


def address_faults(address_bits=6, fields=FIELDS):
    """Decoder faults as maps from the address asked for to the word opened."""
    faults = {}
    for bit in range(address_bits):
        for value in (0, 1):
            faults[f"ADDR{bit} stuck at {value}"] = (
                lambda a, b=bit, v=value: (a & ~(1 << b)) | (v << b))
    for first, second in combinations(range(address_bits), 2):
        def swap(a, i=first, j=second):
            bi, bj = (a >> i) & 1, (a >> j) & 1
            a &= ~((1 << i) | (1 << j))
            return a | (bj << i) | (bi << j)
        faults[f"ADDR{first} and ADDR{second} swapped"] = swap
    for name, shift, width in fields:
        mask = (1 << width) - 1
        for first, second in combinations(range(1 << width), 2):
            def line_swap(a, s=shift, m=mask, i=first, j=second):
                field = (a >> s) & m
                field = {i: j, j: i}.get(field, field)
                return (a & ~(m << s)) | (field << s)
            faults[f"{name} lines {first} and {second} swapped"] = line_swap
    return faults


def undetected_faults(words, order, faults=None):
    missed = []
    for name, fault in (faults or address_faults()).items():
        if all(words[fault(a)] == words[a] for a in order):
            missed.append(name)
    return missed


def words_hex(words):
    return "".join(f"{w:X}\n" for w in words)


def ones(word):
    return bin(word).count("1")


def build_image(order):
    """Read words in rotation; every other word holds as many coded cells as the fault coverage allows."""
    words = [None] * WORDS
    for addr, pattern in zip(order, expected_patterns()):
        words[addr] = pattern
    free = [a for a in range(WORDS) if words[a] is None]
    for a in free:
        words[a] = 0xF

    # give up coded cells one word at a time until every decoder fault shows
    missed = undetected_faults(words, order)
    while missed:
        best = None
        for a in free:
            for pattern in PATTERNS:
                if pattern == words[a]:
                    continue
                trial = words[:a] + [pattern] + words[a + 1:]
                score = (len(undetected_faults(trial, order)), ones(words[a]) - ones(pattern), a)
                if best is None or score < best[0]:
                    best = (score, a, pattern)
        _, a, pattern = best
        words[a] = pattern
        missed = undetected_faults(words, order)

    # then take back every coded cell that coverage does not need
    for a in free:
        for pattern in sorted(PATTERNS, key=ones, reverse=True):
            if ones(pattern) <= ones(words[a]):
                break
            trial = words[:a] + [pattern] + words[a + 1:]
            if not undetected_faults(trial, order):
                words[a] = pattern
                break
    return words


def removable_codings(words, order):
    """Unread words that could hold more coded cells without hiding a decoder fault."""
    read = set(order)
    found = []
    for a in range(WORDS):
        if a in read:
            continue
        for pattern in PATTERNS:
            if ones(pattern) > ones(words[a]) and not undetected_faults(
                    words[:a] + [pattern] + words[a + 1:], order):
                found.append((a, pattern))
    return found


# 1-kbit macro: 64 rows, row = 8 * high + low, eight reads
WORDS_1K = 256
ROWS_1K = 64
LINES_1K = 8
READS_1K = 8
FIELDS_1K = (("low predecode", 2, 3), ("high predecode", 5, 3), ("CSEL", 0, 2))


def read_order_1k():
    return load_order(ROOT / "data" / "read_order_1k.txt", WORDS_1K)


def address_faults_1k():
    return address_faults(8, FIELDS_1K)


def lines(addr):
    """High and low predecoded line and column group of an address."""
    row, group = split(addr)
    return row // LINES_1K, row % LINES_1K, group


def calibration_word(addr):
    """Low nibble of the address, moved off the four patterns by its lowest bit."""
    word = addr & 0xF
    return word ^ 1 if word in PATTERNS else word


def build_image_1k(order):
    """Every high line holds the four patterns once in each column group, two low lines apart."""
    words = [calibration_word(a) for a in range(WORDS_1K)]
    offsets = {}
    for i, addr in enumerate(order):
        high, low, group = lines(addr)
        offsets[high, group] = (low - 2 * (i % len(PATTERNS))) % LINES_1K
    for high in range(LINES_1K):
        for group in range(GROUPS):
            offset = offsets.get((high, group), (3 * high + group) % LINES_1K)
            for index, pattern in enumerate(PATTERNS):
                row = LINES_1K * high + (offset + 2 * index) % LINES_1K
                words[address(row, group)] = pattern
    return words


def coverage_problems_1k(words, order):
    """What the eight reads of the 1-kbit macro fail to cover; empty when every rule holds."""
    problems = []
    if len(order) != READS_1K:
        problems.append(f"{len(order)} reads, expected {READS_1K}")
    read = [lines(a) for a in order]
    for index, name in enumerate(("high", "low")):
        seen = sorted(line[index] for line in read)
        if seen != list(range(LINES_1K)):
            problems.append(f"{name} predecoded lines read {seen} are not each line once")
    for group in range(GROUPS):
        count = sum(1 for line in read if line[2] == group)
        if count != READS_1K // GROUPS:
            problems.append(f"group {group} read {count} times, expected {READS_1K // GROUPS}")
    problems += rotation_problems([words[a] for a in order], READS_1K)
    for high in range(LINES_1K):
        for group in range(GROUPS):
            block = [words[address(LINES_1K * high + low, group)] for low in range(LINES_1K)]
            if sorted(w for w in block if w in PATTERNS) != sorted(PATTERNS):
                problems.append(f"high line {high}, group {group} does not hold each pattern once")
    if len(set(words) - set(PATTERNS)) < 2:
        problems.append("the words outside the patterns are not calibration words")
    return problems


def main():
    parser = argparse.ArgumentParser(description="Write the ROM image for the read order.")
    parser.add_argument("--1k", dest="kbit", action="store_true", help="the 1-kbit macro's image")
    args = parser.parse_args()
    if args.kbit:
        order = read_order_1k()
        words = build_image_1k(order)
        problems = coverage_problems_1k(words, order) + undetected_faults(words, order, address_faults_1k())
        source = "python3 -m tatrom.image --1k from data/read_order_1k.txt"
    else:
        order = read_order()
        words = build_image(order)
        problems = coverage_problems(words, order) + undetected_faults(words, order)
        source = "python3 -m tatrom.image from data/read_order.txt"
    if problems:
        raise SystemExit("\n".join(problems))
    print(f"# generated by {source}")
    print(words_hex(words), end="")


if __name__ == "__main__":
    main()
