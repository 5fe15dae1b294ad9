import os
from pathlib import Path


def kit_file(*parts):
    """A file of the SKY130 kit under $PDK_ROOT/sky130A, which must exist."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit cannot be read"
    path = Path(root, "sky130A", *parts)
    assert path.is_file(), f"the kit has no {path}"
    return path
