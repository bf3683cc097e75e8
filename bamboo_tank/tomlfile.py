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
