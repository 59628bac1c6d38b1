#!/usr/bin/env bash
# Installs what the project's scripts and tests import, where it is missing:
# Debian's pytest, numpy, matplotlib and scipy for /usr/bin/python3, and GNU time for
# the make targets that record CPU time. The kit, ngspice, KLayout's Python
# and signoff are the machine's.
set -euo pipefail
missing=()
/usr/bin/python3 -c "import pytest" 2>/dev/null || missing+=(python3-pytest)
/usr/bin/python3 -c "import numpy" 2>/dev/null || missing+=(python3-numpy)
/usr/bin/python3 -c "import matplotlib" 2>/dev/null || missing+=(python3-matplotlib)
/usr/bin/python3 -c "import scipy" 2>/dev/null || missing+=(python3-scipy)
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

# COCOTB FOR THE LOGIC BENCH
# cal_logic runs cocotb from its own venv, which also sees the system's numpy.
# The venv is made under build/ by a relative path, so that a copy of the
# project (signoff's faults) carries a working one.
for tool in iverilog vvp yosys; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH; the calibration logic's benches need it" >&2; exit 1; }
done
(
  cd "$(dirname "$0")/.."
  if ! build/venv/bin/python -c "import cocotb, sys; sys.exit(cocotb.__version__ != '2.1.0')" 2>/dev/null; then
    echo "setup: making build/venv with cocotb 2.1.0"
    rm -rf build/venv
    /usr/bin/python3 -m venv --system-site-packages build/venv
    build/venv/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check cocotb==2.1.0
  fi
)

# OPENROAD FLOW FOR THE LOGIC
command -v openroad >/dev/null || { echo "setup: openroad is not on PATH; cal_flow needs it" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "setup: no ORFS flow at ${FLOW_HOME:-/opt/orfs/flow}; cal_flow needs it" >&2; exit 1; }
