from pathlib import Path

import pytest

from uvmon import cell

RAZOR = Path(__file__).resolve().parent.parent / "cells" / "uvmon_razordff_1"


@pytest.fixture(scope="session")
def razor_build(tmp_path_factory):
    """(width, folder) of one build of the Razor flop, shared by the tests that read its GDS or LEF."""
    out = tmp_path_factory.mktemp("razor")
    return cell.build(RAZOR, out / "gds", out / "lef"), out
