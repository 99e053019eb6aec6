import importlib


class KitError(ValueError):
    pass


KITS = {"ihp-sg13g2": "tabcell.kits.sg13g2"}


def load(name):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"kit '{name}' is not supported; known kits: {known}")
    return importlib.import_module(KITS[name])
