# ----------------------------------------------------------------------------
# conftest.py    shared fixtures: the kit's rules and the row template
# ----------------------------------------------------------------------------

import pytest

from cladomo import tech as techfile
from cladomo import template as templatefile


@pytest.fixture(scope="session")
def kit():
    return techfile.load()


@pytest.fixture(scope="session")
def row(kit):
    return templatefile.load(tech=kit)
