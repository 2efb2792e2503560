from pathlib import Path

import pytest

from necova.cli import build


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    return build("sky130", tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="session")
def tables_folder():
    """Tables built by 'make tables'; a test that needs them fails where they are missing."""
    return Path(__file__).resolve().parent.parent / "build" / "gmid"
