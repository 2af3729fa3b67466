# ==========================================================================
# bits.py  received bits against the bits sent
# ==========================================================================

import numpy as np


class BitsError(ValueError):
    pass


def serial_stream(words, order):
    """Serial bits from parallel words: word by word, each in the given bit order."""
    words = np.asarray(words, dtype=int)
    if words.ndim != 2 or words.shape[0] == 0:
        raise BitsError("no received words")
    if not np.all((words == 0) | (words == 1)):
        raise BitsError("received words hold a value other than 0 and 1")
    if sorted(order) != list(range(words.shape[1])):
        raise BitsError("bit order must name every bit of a word once")
    return words[:, order].reshape(-1)


def align(received, sent, first, count):
    """Shift of the received stream that best matches sent[first:first+count].

    received[n + shift] is compared with sent[n]. Every shift that keeps the
    compared bits inside the received stream is tried; the one with the
    fewest errors wins, and a tie goes to the earliest.
    """
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if first < 0 or count <= 0 or first + count > sent.size:
        raise BitsError("checked bits fall outside the bits sent")
    target = sent[first:first + count]
    best = None
    for shift in range(-first, received.size - first - count + 1):
        errors = int(np.count_nonzero(received[first + shift:first + shift + count] != target))
        if best is None or errors < best[1]:
            best = (shift, errors)
    if best is None:
        raise BitsError("received stream is shorter than the bits checked")
    return best


def compare(received, sent, first, count):
    """Errors and bits compared over sent[first:first+count]."""
    shift, errors = align(received, sent, first, count)
    return {"shift": shift, "errors": errors, "bits_checked": count}
