from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def cells_netlist(tmp_path_factory):
    """Every cell of the lane in one netlist, as the sign-off gives a bench."""
    path = tmp_path_factory.mktemp("cells") / "cells.spice"
    path.write_text("\n".join(cell.read_text() for cell in sorted((ROOT / "cells").glob("*.spice"))))
    return str(path)
