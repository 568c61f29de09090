import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_script(path, name=None):
    """A script of the project (a path below the root) as a module."""
    spec = importlib.util.spec_from_file_location(name or Path(path).stem, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_bench(name):
    """A command bench's script (benches/NAME.py) as a module."""
    return load_script(f"benches/{name}.py", name)
