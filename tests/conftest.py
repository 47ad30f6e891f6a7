import itertools
import re
import sys
from pathlib import Path

import pytest

# Put the repository first on the path so that a bare `pytest` finds the package too.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from itasc import rules, template  # noqa: E402

TABLE = ROOT / "itasc" / "rules.py"


def set_value(text, name, value):
    """The table's text with the value of one rule replaced by the source text value."""
    pattern = re.compile(r'^(\s*"%s": \()[^,]+,' % re.escape(name), re.MULTILINE)
    edited, count = pattern.subn(lambda match: match.group(1) + value + ",", text)
    assert count == 1, f"{name} is in the table {count} times"
    return edited


@pytest.fixture(scope="session")
def committed():
    """The template from the committed table."""
    return template.make(rules.load())


@pytest.fixture
def table_copy(tmp_path):
    """Write the table's text, after edit, to a fresh file and return its path."""
    numbers = itertools.count()

    def write(edit=lambda text: text):
        text = TABLE.read_text()
        edited = edit(text)
        path = tmp_path / f"rules_{next(numbers)}.py"
        path.write_text(edited)
        return path

    return write


@pytest.fixture
def rules_with(table_copy):
    """Rules loaded from a copy of the table with one value changed, e.g. ("poly.space", "0.25")."""

    def load(name, value):
        return rules.load(table_copy(lambda text: set_value(text, name, value)))

    return load
