# TOML file loading

import tomllib
from pathlib import Path


def load_toml(path, error):
    """The table of a TOML file, or the exception class error with one message."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    except UnicodeDecodeError:
        raise error(f"{path} is not text") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path} is not TOML: {failure}") from None
