import pytest

from necova.cli import build


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    return build("sky130", tmp_path_factory.mktemp("build"))
