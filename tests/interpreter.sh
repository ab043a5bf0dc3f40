#!/bin/sh
# ==============================================================================
# interpreter.sh : names the python3 that runs the tests
# ==============================================================================

set -eu

venv=build/venv
log=build/pip.log
pip_options="-q --no-cache-dir --disable-pip-version-check"

describe() {
    "$1" -c 'import sys; print(f"Python {sys.version.split()[0]} ({sys.executable})")'
}

mkdir -p build

# pytest already there
if python3 -m pytest --version >/dev/null 2>&1; then
    echo "tests on $(describe python3)" >&2
    echo python3
    exit 0
fi

# pytest into the interpreter itself
if python3 -m pip install $pip_options pytest >"$log" 2>&1; then
    echo "tests on $(describe python3)" >&2
    echo python3
    exit 0
fi
echo "pip cannot install pytest for $(describe python3): $(head -n 1 "$log")" >&2

# pytest into a virtual environment of it
# A distribution's own Python refuses pip (PEP 668, externally managed), so
# pytest goes into an environment that still sees the interpreter's numpy and
# klayout. It is made again when python3 is no longer the interpreter that it
# came from, because a changed PATH would otherwise test another Python.
identity='import sys; print(sys.version, sys.base_prefix)'
if [ ! -x "$venv/bin/python3" ] ||
   [ "$("$venv/bin/python3" -c "$identity" 2>/dev/null)" != "$(python3 -c "$identity")" ]; then
    rm -rf "$venv"
    python3 -m venv --system-site-packages "$venv" >&2
fi
"$venv/bin/python3" -m pytest --version >/dev/null 2>&1 ||
    "$venv/bin/python3" -m pip install $pip_options pytest >&2
"$venv/bin/python3" -m pytest --version >/dev/null 2>&1 || {
    echo "no pytest in $venv" >&2
    exit 1
}

echo "tests on $(describe python3) through the virtual environment $venv" >&2
echo "$venv/bin/python3"
