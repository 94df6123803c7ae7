import pytest

from isocross.kit.pdk import cell_netlist


@pytest.fixture(scope="session")
def extracted_cells(tmp_path_factory):
    """Netlist of the named cells as signoff hands them to a bench."""
    made = {}

    def make(*cells):
        key = tuple(sorted(set(cells)))
        if key not in made:
            made[key] = cell_netlist(key, tmp_path_factory.mktemp("cells") / "cells.spice")
        return made[key]

    return make
