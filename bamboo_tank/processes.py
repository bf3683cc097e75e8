# Child processes

import os
import signal
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager

_lock = threading.Lock()
_running = set()
_stopping = threading.Event()


class Interrupted(Exception):
    """A run whose children were stopped by an interrupt."""


def start(command, **options):
    """Start a child in a process group of its own and register it, so that an interrupt stops it.

    The group of its own keeps a terminal's interrupt from reaching the child before the tool
    has decided what to keep, and it lets stop_all end whatever the child started in turn.
    """
    if _stopping.is_set():
        raise Interrupted("the run was interrupted")
    with _lock:
        process = subprocess.Popen(command, start_new_session=True, **options)
        _running.add(process)
    return process


def forget(process):
    with _lock:
        _running.discard(process)


def run(command, timeout=None, **options):
    """subprocess.run with the child registered, its output captured as text."""
    process = start(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, **options)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except BaseException:
        kill(process)
        process.wait()
        raise
    finally:
        forget(process)
    if _stopping.is_set():
        raise Interrupted("the run was interrupted")
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


def kill(process):
    """Kill a child and its process group."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass


def stop_all():
    """Kill every registered child and its group, and refuse new ones."""
    _stopping.set()
    with _lock:
        running = list(_running)
    for process in running:
        kill(process)
    for process in running:
        process.wait()


def resume():
    """Take new children again, once every thread that started them has ended."""
    _stopping.clear()


@contextmanager
def pool(workers):
    """A thread pool whose children are all killed when the block is interrupted."""
    executor = ThreadPoolExecutor(workers)
    try:
        yield executor
    except KeyboardInterrupt:
        stop_all()
        executor.shutdown(wait=True, cancel_futures=True)
        resume()
        raise
    finally:
        executor.shutdown(wait=True)
