"""The reader of the benches' `name = value` lines."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "py"))
from ilink import figlines  # noqa: E402


def test_parse_known_lines():
    text = "model: characterising\ntrain_us = 6.714\n  code_tap = 12  \n# margin_1e12_ui = 9\nx = 1 2\n"
    assert figlines.parse(text) == {"train_us": "6.714", "code_tap": "12"}


def test_parse_repeated_name_must_agree():
    assert figlines.parse("a = 1\na = 1\n") == {"a": "1"}
    with pytest.raises(ValueError):
        figlines.parse("a = 1\na = 2\n")


def test_parse_empty():
    assert figlines.parse("") == {}
