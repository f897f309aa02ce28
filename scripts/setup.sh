#!/usr/bin/env bash
# Machine set-up
set -euo pipefail

# check the tools that the kit machine provides
for tool in ngspice iverilog vvp yosys openroad signoff make; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is missing"; exit 1; }
done
[ -f "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" ] \
    || { echo "setup: the IHP SG13G2 kit is missing under ${PDK_ROOT:-/opt/pdk}"; exit 1; }

[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] \
    || { echo "setup: OpenROAD-flow-scripts are missing under ${FLOW_HOME:-/opt/orfs/flow}"; exit 1; }

# install the Python packages that the benches and tests import
echo "setup: installing Python packages"
PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 python3 -m pip install --quiet numpy pytest matplotlib

# install the KLayout module for the layout scripts where python3 lacks it
if ! python3 -c "import klayout.db" 2>/dev/null; then
    echo "setup: installing klayout"
    PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 python3 -m pip install --quiet klayout
fi
echo "setup: done"
