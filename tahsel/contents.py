# -----------------------------------------------------------------------------
# contents.py    Contents file of the Tahsel array
# -----------------------------------------------------------------------------
"""Read the array contents in $readmemh form: 64 words of 4 bits, // comments."""

import re
from pathlib import Path

WORDS = 64
BITS = 4
ROWS = 16
GROUPS = 4


class ContentsError(ValueError):
    """The contents file is missing, short, long or garbled."""


def read_contents(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ContentsError(f"cannot read contents file {path}: {error.strerror}") from None

    words = []
    for number, line in enumerate(text.splitlines(), 1):
        for token in line.split("//", 1)[0].split():
            if not re.fullmatch(r"[0-9a-fA-F]", token):
                raise ContentsError(f"{path}:{number}: '{token}' is not one hex digit")
            words.append(int(token, 16))

    if len(words) != WORDS:
        raise ContentsError(f"{path}: {len(words)} words, expected {WORDS}")
    return words


def bit(words, word, group):
    return (words[word] >> group) & 1


def cell(words, group, row, column):
    """Stored bit of the cell at (row, column) of a group; 0 is a present cell."""
    return bit(words, 4 * row + column, group)
