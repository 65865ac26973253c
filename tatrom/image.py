"""ROM image, read order and the coverage rules of the read testbench."""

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


def load_hex(path):
    words = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if len(text) != 1 or text.upper() not in "0123456789ABCDEF":
            raise ImageError(f"{path}:{number}: not a four-bit hex word: {line!r}")
        words.append(int(text, 16))
    if len(words) != WORDS:
        raise ImageError(f"{path}: {len(words)} words, expected {WORDS}")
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


def load_order(path):
    order = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if not text.isdigit() or int(text) >= WORDS:
            raise ImageError(f"{path}:{number}: not an address: {line!r}")
        order.append(int(text))
    return order


def read_order():
    return load_order(ROOT / "data" / "read_order.txt")


def expected_patterns():
    return [PATTERNS[i % len(PATTERNS)] for i in range(ROWS)]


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
    got = [words[a] for a in order]
    if got != expected_patterns():
        problems.append("the words read are not 0x0, 0xF, 0x5, 0xA in rotation")
    for bit in range(BITS):
        values = [(w >> bit) & 1 for w in got]
        rises = sum(1 for a, b in zip(values, values[1:]) if (a, b) == (0, 1))
        falls = sum(1 for a, b in zip(values, values[1:]) if (a, b) == (1, 0))
        if rises < 2 or falls < 2:
            problems.append(f"bit {bit} rises {rises} and falls {falls} times, expected 2 each")
    if any(w not in PATTERNS for w in words):
        problems.append("the image holds a word that is none of the four patterns")
    return problems


def address_faults():
    """Decoder faults as maps from the address asked for to the word opened."""
    faults = {}
    for bit in range(6):
        for value in (0, 1):
            faults[f"ADDR{bit} stuck at {value}"] = (
                lambda a, b=bit, v=value: (a & ~(1 << b)) | (v << b))
    for first, second in combinations(range(6), 2):
        def swap(a, i=first, j=second):
            bi, bj = (a >> i) & 1, (a >> j) & 1
            a &= ~((1 << i) | (1 << j))
            return a | (bj << i) | (bi << j)
        faults[f"ADDR{first} and ADDR{second} swapped"] = swap
    # predecoded lines: row bits 3:2 and 5:4 each decode one of four lines, CSEL one of four
    for name, shift in (("low predecode", 2), ("high predecode", 4), ("CSEL", 0)):
        for first, second in combinations(range(4), 2):
            def line_swap(a, s=shift, i=first, j=second):
                field = (a >> s) & 3
                field = {i: j, j: i}.get(field, field)
                return (a & ~(3 << s)) | (field << s)
            faults[f"{name} lines {first} and {second} swapped"] = line_swap
    return faults


def undetected_faults(words, order):
    missed = []
    for name, fault in address_faults().items():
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


def main():
    order = read_order()
    words = build_image(order)
    problems = coverage_problems(words, order) + undetected_faults(words, order)
    if problems:
        raise SystemExit("\n".join(problems))
    print("# generated by python3 -m tatrom.image from data/read_order.txt")
    print(words_hex(words), end="")


if __name__ == "__main__":
    main()
