"""A bench driver loaded as a module for its tests (tests/test_loop_*.py): the bench scripts are not a package, so
each test module loads the one it tests from its file under a name of its own."""
import importlib.util
from pathlib import Path


def load(name: str, path: Path):
    """The module at `path`, executed once under `name`."""
    spec = importlib.util.spec_from_file_location(name, path)
    if spec is None or spec.loader is None:
        raise ImportError(f"cannot load {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
