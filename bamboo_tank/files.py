# Output files

import os
import shutil
import tempfile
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


class OutputSet:
    """The outputs of one run, staged in a scratch folder and moved into place together.

    Each output keeps its own name in a staged folder of its own final folder, so that files
    of one folder still find each other there, as xschem finds a symbol beside its schematic.
    Nothing replaces its file until every output of the set is whole.
    """

    def __init__(self):
        self.scratch = Path(tempfile.mkdtemp(prefix="bamboo-tank-"))
        self.staged = {}
        self.folders = {}

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        try:
            if kind is None:
                self.commit()
        finally:
            shutil.rmtree(self.scratch, ignore_errors=True)
        return False

    def add(self, path):
        """The staged path of an output, which is checked here and written by the caller."""
        path = check_output(path)
        final = path.resolve()
        if final not in self.staged:
            folder = self.folders.setdefault(final.parent, self.scratch / str(len(self.folders)))
            folder.mkdir(exist_ok=True)
            self.staged[final] = folder / final.name
        return self.staged[final]

    def text(self, path, text):
        """Stage a text output."""
        staged = self.add(path)
        staged.write_text(text)
        return staged

    def commit(self):
        """Copy every staged output beside its file, then move each into place."""
        missing = [final for final, staged in self.staged.items() if not staged.is_file()]
        if missing:
            raise OutputError(f"nothing was written for {missing[0]}")
        partials = {}
        try:
            for final, staged in self.staged.items():
                final.parent.mkdir(parents=True, exist_ok=True)
                partials[final] = temporary_path(final)
                shutil.copyfile(staged, partials[final])
        except OSError as error:
            for partial in partials.values():
                partial.unlink(missing_ok=True)
            raise OutputError(f"the outputs could not be copied into place, so none was replaced: "
                              f"{error.strerror}") from None
        for final, partial in partials.items():
            os.replace(partial, final)
        return list(self.staged)
