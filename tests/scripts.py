import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    """A project script that is not a package, loaded as a module."""
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
