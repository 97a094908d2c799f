"""Shared test fixtures"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def table_text():
    return (ROOT / "tech" / "rules.toml").read_text()


@pytest.fixture
def write_table(tmp_path, table_text):
    """Write a copy of the rule table with one line replaced."""
    def write(old=None, new=None, also=()):
        text = table_text
        for before, after in ([(old, new)] if old is not None else []) + list(also):
            assert before in text, f"{before!r} is not in the rule table"
            text = text.replace(before, after, 1)
        path = tmp_path / "rules.toml"
        path.write_text(text)
        return path
    return write
