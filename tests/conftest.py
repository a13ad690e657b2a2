"""Fixtures shared by the LNA's test modules."""
import pytest

from arkrf.lna import sizing


@pytest.fixture(scope="session")
def sized(tmp_path_factory):
    """The sizing at tt 27 C, (Design, Parts): about 18 s of ngspice, made once a session."""
    return sizing.size(build=tmp_path_factory.mktemp("sizing"))
