# ----------------------------------------------------------------------------
# pattern.py: macro test pattern and reference flags
# ----------------------------------------------------------------------------
"""Writes and searches of the whole-macro bench, and the flags they must give.

A ternary word is (data, care): care bit 0 stores don't-care. A word matches
a key when every cared bit equals the key's bit.
"""

from dataclasses import dataclass

WIDTH = 16
WORDS = 16
RESERVED = 16
MASK = (1 << WIDTH) - 1
BASE_KEY = 0xA5C3


@dataclass(frozen=True)
class Cycle:
    kind: str            # 'reset', 'write', 'search', 'idle', 'refused'
    addr: int = 0
    data: int = 0
    care: int = 0
    key: int = 0


def matches(data, care, key):
    return ((data ^ key) & care & MASK) == 0


def mismatched_bits(data, care, key):
    return bin((data ^ key) & care & MASK).count("1")


def macro_words():
    """Sixteen ternary words: 0..13 care two neighbouring columns, 14 all, 15 none."""
    words = []
    for index in range(14):
        care = (1 << index) | (1 << (index + 1))
        words.append((BASE_KEY & care, care))
    words.append((BASE_KEY, MASK))
    words.append((0, 0))
    return words


def macro_keys():
    """Seven search keys: all-match, three comb keys, column 15 alone, all-miss, all-match.

    Word i cares columns i and i+1, so a key that flips every third column
    misses each word that holds one flipped column by exactly that bit; the
    three offsets reach columns 0 to 14, and two neighbouring words miss
    together. Column 15 is cared only by the all-care word.
    """
    combs = [sum(1 << column for column in range(offset, WIDTH, 3)) for offset in range(3)]
    return [BASE_KEY] + [BASE_KEY ^ comb for comb in combs] + [BASE_KEY ^ (1 << 15), BASE_KEY ^ MASK, BASE_KEY]


def macro_pattern():
    cycles = [Cycle("reset")]
    cycles += [Cycle("write", addr=addr, data=data, care=care)
               for addr, (data, care) in enumerate(macro_words())]
    cycles += [Cycle("search", key=key) for key in macro_keys()]
    return cycles


def expected_flags(cycles):
    """MATCH[15:0], MATCH_RSV and ERR expected at each cycle's CLK fall."""
    stored = {}
    expected = []
    for cycle in cycles:
        match = [0] * (WORDS + 1)
        error = 0
        if cycle.kind == "reset":
            stored.clear()
        elif cycle.kind == "write":
            if cycle.addr <= RESERVED:
                stored[cycle.addr] = (cycle.data & MASK, cycle.care & MASK)
            else:
                error = 1
        elif cycle.kind == "refused":
            error = 1
        elif cycle.kind == "search":
            for addr, (data, care) in stored.items():
                match[addr] = int(matches(data, care, cycle.key))
        expected.append((match, error))
    return expected


def coverage(cycles):
    """What the pattern exercises, for the bench's own check of its pattern."""
    stored = {}
    searches = []
    for cycle in cycles:
        if cycle.kind == "write":
            stored[cycle.addr] = (cycle.data, cycle.care)
        elif cycle.kind == "search":
            searches.append(cycle.key)
    user = {addr: word for addr, word in stored.items() if addr < WORDS}
    all_match = any(all(matches(d, c, key) for d, c in user.values()) for key in searches)
    single_columns = set()
    for key in searches:
        for data, care in user.values():
            diff = (data ^ key) & care
            if bin(diff).count("1") == 1:
                single_columns.add(diff.bit_length() - 1)
    dont_care_word = any(care == 0 for _, care in user.values())
    toggles = {}
    for addr, (data, care) in user.items():
        flags = [matches(data, care, key) for key in searches]
        rises = any(not a and b for a, b in zip(flags, flags[1:]))
        falls = any(a and not b for a, b in zip(flags, flags[1:]))
        toggles[addr] = (rises, falls, care == 0)
    adjacent = any(
        mismatched_bits(*user[addr], key) == 1 and mismatched_bits(*user[addr + 1], key) == 1
        for key in searches for addr in range(WORDS - 1) if addr in user and addr + 1 in user)
    return {
        "searches": len(searches),
        "writes": len(stored),
        "all_match": all_match,
        "single_bit_columns": single_columns,
        "dont_care_word": dont_care_word,
        "every_word_toggles": all((r and f) or dc for r, f, dc in toggles.values()),
        "adjacent_word_misses": adjacent,
    }
