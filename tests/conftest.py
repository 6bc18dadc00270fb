# ============================================================================
# tests/conftest.py  Shared rule table and template fixtures
# ============================================================================
import pytest

from olive import rules, template


@pytest.fixture(scope="session", name="rules")
def load_rules():
    return rules.load()


@pytest.fixture(scope="session", name="template")
def load_template(rules):
    return template.load(rules)
