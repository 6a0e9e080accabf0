"""Tests of the reset test's result reader."""

import pytest

from hoypix import logic_reset


def test_the_one_figure_is_read():
    assert logic_reset.unknown_outputs("unknown outputs in reset: 24\nunknown_outputs = 3\n") == 3


def test_a_missing_doubled_or_garbled_figure_fails():
    for text in ("", "unknown_outputs = 0\nunknown_outputs = 0\n", "unknown_outputs = x\n", "unknown_outputs =\n"):
        with pytest.raises(logic_reset.ResetError):
            logic_reset.unknown_outputs(text)
