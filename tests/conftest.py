# ============================================================================
# tests/conftest.py  Shared rule table and template fixtures
# ============================================================================
import pytest

from olive import rules, template


@pytest.fixture(scope="session")
def table():
    return rules.load()


@pytest.fixture(scope="session")
def row(table):
    return template.load(table)
