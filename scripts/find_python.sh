#!/usr/bin/env bash
# Python 3.11 with Tk
# Prints the path of the first Python 3.11 that imports tkinter, which CACE needs, or one
# line that names what each candidate lacks, and exits 1.
set -u

candidates=()
[ -n "${BAMBOO_TANK_PYTHON:-}" ] && candidates+=("$BAMBOO_TANK_PYTHON")
candidates+=(python3.11 python3 python)
# Take pyenv's 3.11 where pyenv keeps it, as its shims may not be on PATH
for version in "${PYENV_ROOT:-${HOME:-/nonexistent}/.pyenv}"/versions/3.11*/bin/python3.11; do
    [ -x "$version" ] && candidates+=("$version")
done

# Try each candidate in turn
seen=()
for candidate in "${candidates[@]}"; do
    path=$(command -v "$candidate" 2>/dev/null) || continue
    version=$("$path" -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null) || continue
    if [ "$version" != 3.11 ]; then
        seen+=("$candidate ($path) is Python $version")
    elif ! "$path" -c 'import tkinter' 2>/dev/null; then
        seen+=("$candidate ($path) is Python 3.11 without tkinter")
    else
        # Name the interpreter itself, not a shim that stands for it
        "$path" -c 'import sys; print(sys.executable)'
        exit 0
    fi
done

# Name what is missing in one line
if [ ${#seen[@]} -eq 0 ]; then
    echo "no Python 3.11 that imports tkinter was found: no python3.11, python3 or python is on PATH; put one first on PATH or name it in BAMBOO_TANK_PYTHON" >&2
else
    joined=$(printf '%s, ' "${seen[@]}")
    echo "no Python 3.11 that imports tkinter was found: ${joined%, }; put one first on PATH or name it in BAMBOO_TANK_PYTHON" >&2
fi
exit 1
