# ==========================================================================
# test_bits.py  bit comparison on streams of known answer
# ==========================================================================

import numpy as np
import pytest

from model.bits import BitsError, align, compare, serial_stream
from model.prbs import prbs7

SENT = np.array(prbs7(200))


def test_known_shift_is_found():
    received = np.concatenate([np.zeros(13, dtype=int), SENT])
    result = compare(received, SENT, 32, 127)
    assert result["shift"] == 13
    assert result["errors"] == 0
    assert result["bits_checked"] == 127


def test_flipped_bits_are_counted():
    received = np.concatenate([np.ones(5, dtype=int), SENT]).copy()
    received[5 + 40] ^= 1
    received[5 + 150] ^= 1
    result = compare(received, SENT, 32, 127)
    assert result["shift"] == 5
    assert result["errors"] == 2


def test_inverted_stream_is_all_errors():
    received = 1 - SENT
    assert compare(received, SENT, 32, 127)["errors"] >= 50


def test_serial_order():
    words = [[1, 0, 0, 0], [0, 0, 1, 1]]
    assert list(serial_stream(words, [3, 0, 1, 2])) == [0, 1, 0, 0, 1, 0, 0, 1]
    with pytest.raises(BitsError):
        serial_stream(words, [0, 1, 2])
    with pytest.raises(BitsError):
        serial_stream([[0, 2, 0, 0]], [0, 1, 2, 3])
    with pytest.raises(BitsError):
        serial_stream(np.zeros((0, 4)), [0, 1, 2, 3])


def test_short_stream_fails():
    with pytest.raises(BitsError):
        align(SENT[:50], SENT, 32, 127)
    with pytest.raises(BitsError):
        align(SENT, SENT, 150, 127)
