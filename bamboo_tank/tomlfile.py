# TOML file loading

import tomllib
from pathlib import Path

from bamboo_tank import files


def load_toml(path, error):
    """The table of a TOML file, or the exception class error with one message."""
    path = Path(path)
    text = files.read_text(path, error)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path} is not TOML: {failure}") from None


def load_toml_keys(path, keys, error):
    """The table of a TOML file that holds exactly the keys given, or error with one message."""
    table = load_toml(path, error)
    missing = [key for key in keys if key not in table]
    if missing:
        raise error(f"{path} lacks {missing[0]}")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise error(f"{path} has unknown key {unknown[0]}")
    return table
