#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# The layout script's gdstk comes from the Python registry at this version, into a virtual
# environment of its own that also sees Debian's matplotlib for the layout plot.
venv=build/venv
version=1.0.2

[ -x "$venv/bin/python" ] || /usr/bin/python3 -m venv --system-site-packages "$venv"
"$venv/bin/python" -m pip install --quiet --no-cache-dir --disable-pip-version-check "gdstk==$version"
"$venv/bin/python" -c "import gdstk, sys; sys.exit(gdstk.__version__ != '$version')" \
    || { echo "venv: $venv has no gdstk $version" >&2; exit 1; }
echo "venv: gdstk $version in $venv"
