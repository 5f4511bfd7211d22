import pytest
from spice_runner import render_netlists


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    return render_netlists(tmp_path_factory.mktemp("netlist"))
