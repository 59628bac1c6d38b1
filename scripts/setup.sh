#!/usr/bin/env bash
# Installs what the project's scripts and tests import, where it is missing:
# Debian's pytest, numpy and matplotlib for /usr/bin/python3, and GNU time for
# the make targets that record CPU time. The kit, ngspice, KLayout's Python
# and signoff are the machine's.
set -euo pipefail
missing=()
/usr/bin/python3 -c "import pytest" 2>/dev/null || missing+=(python3-pytest)
/usr/bin/python3 -c "import numpy" 2>/dev/null || missing+=(python3-numpy)
/usr/bin/python3 -c "import matplotlib" 2>/dev/null || missing+=(python3-matplotlib)
[ -x /usr/bin/time ] || missing+=(time)
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]}"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}" >/dev/null
fi
for tool in ngspice signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH; the project needs it" >&2; exit 1; }
done
"${PYTHON_EXE:-/opt/eda/bin/python3}" -c "import klayout.db" 2>/dev/null || { echo "setup: ${PYTHON_EXE:-/opt/eda/bin/python3} has no klayout module; make gds needs it" >&2; exit 1; }
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || { echo "setup: PDK_ROOT does not hold sky130A" >&2; exit 1; }
