import os
from pathlib import Path


class KitError(SystemExit):
    pass


def kit_root(environ=None):
    """The ihp-sg13g2 folder under $PDK_ROOT, checked for the ngspice models."""
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    if not (models / "cornerMOSlv.lib").is_file():
        raise KitError(f"PDK_ROOT ({root}) does not hold ihp-sg13g2: {models / 'cornerMOSlv.lib'} not found")
    return kit
