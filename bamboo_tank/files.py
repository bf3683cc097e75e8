# Output files

import os
from contextlib import contextmanager
from pathlib import Path


class OutputError(Exception):
    """An output path that cannot be written."""


def read_text(path, error):
    """The text of an input file, or the exception class error with one message."""
    path = Path(path)
    try:
        return path.read_text()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    except UnicodeDecodeError:
        raise error(f"{path} is not text") from None


def check_output(path):
    """Fail before any work when path cannot be written as a file."""
    path = Path(path)
    if path.is_dir():
        raise OutputError(f"{path} is a folder, not a file")
    # Find the nearest folder that exists, which must be a folder we can write
    parent = path.parent
    while not parent.exists() and parent != parent.parent:
        parent = parent.parent
    if not parent.is_dir():
        raise OutputError(f"{parent} is a file, so {path} cannot be written")
    if not os.access(parent, os.W_OK | os.X_OK):
        raise OutputError(f"{parent} cannot be written, so neither can {path}")
    if path.exists() and not os.access(path, os.W_OK):
        raise OutputError(f"{path} cannot be written")
    return path


def temporary_path(path):
    """A path beside path, with its suffix, for a file that is renamed into place when whole."""
    path = Path(path)
    return path.with_name(f".{path.stem}.{os.getpid()}.partial{path.suffix}")


@contextmanager
def replaced(path):
    """Give a temporary path beside path, and move it onto path only if the block ends without error.

    The old file stays as it was when the block fails or leaves no file.
    """
    path = check_output(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = temporary_path(path)
    partial.unlink(missing_ok=True)
    try:
        yield partial
        if not partial.exists():
            raise OutputError(f"nothing was written for {path}")
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def write_text(path, text):
    """Write a text file whole, or leave the old one."""
    with replaced(path) as partial:
        partial.write_text(text)
    return Path(path)
