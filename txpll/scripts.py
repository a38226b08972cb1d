"""Bench scripts loaded as modules, so that one bench can build another's decks."""

import importlib.util
import sys
from pathlib import Path


def load(path, name):
    """The script at path as a module registered under name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no bench script at {path}")
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    # dataclasses look their module up by name
    sys.modules[name] = module
    specification.loader.exec_module(module)
    return module
