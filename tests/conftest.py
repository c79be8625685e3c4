import pytest

from liens import extract, primitives


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """Draw, write and extract a primitive once per session, keyed by its request."""
    made = {}

    def get(device, l, width, fingers, gate="one_side"):
        key = (device, l, width, fingers, gate)
        if key not in made:
            folder = tmp_path_factory.mktemp(f"{device}_{fingers}")
            cell = primitives.draw(device, l, width, fingers, gate)
            gds = folder / f"{cell.name}.gds"
            cell.layout().write(str(gds))
            made[key] = (primitives.described(cell), extract.extract(gds, cell.name, folder))
        return made[key]

    return get
