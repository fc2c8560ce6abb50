#!/usr/bin/env bash
# Installs what the build, the benches and the plots use
set -euo pipefail

if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null; then
    apt-get -o DPkg::Lock::Timeout=600 update -qq
    DEBIAN_FRONTEND=noninteractive apt-get -o DPkg::Lock::Timeout=600 install -y -qq g++ make python3 libfftw3-dev libeigen3-dev libjemalloc2 >/dev/null
fi

python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore matplotlib numpy

# Tools of the machine image that nothing here can install
missing=0
for tool in ngspice signoff g++ make verilator iverilog magic netgen klayout; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is missing" >&2
        missing=1
    fi
done
if ! "${PYTHON_EXE:-python3}" -c "import klayout.db, klayout.lay" 2>/dev/null; then
    echo "setup: ${PYTHON_EXE:-python3} has no klayout module for the layout script" >&2
    missing=1
fi

# Stock flow and the kit's slow and fast Liberty of the logic's flow
for tool in openroad yosys; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is missing" >&2
        missing=1
    fi
done
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
    echo "setup: no stock OpenROAD flow at FLOW_HOME=${FLOW_HOME:-(unset)}" >&2
    missing=1
fi
for corner in ss_100C_1v60 ff_n40C_1v95; do
    lib=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
    if [ ! -f "$lib" ]; then
        echo "setup: no $corner Liberty at $lib" >&2
        missing=1
    fi
done
exit $missing
