import tomllib
from pathlib import Path


def load(path, root=Path(".")):
    """A signoff configuration with its included files merged in: lists add up, other keys are kept from the first."""
    data = tomllib.loads((root / path).read_text())
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in load(name, root).items():
            if isinstance(value, list):
                data[key] = value + data.get(key, [])
            else:
                data.setdefault(key, value)
    return data
