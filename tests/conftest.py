import os

import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from rdx12t import cells  # noqa: E402


@pytest.fixture(scope="session")
def gds_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for name in cells.CELLS:
        cells.build(name).write(folder / f"{name}.gds")
    return folder
