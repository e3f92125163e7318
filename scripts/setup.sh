#!/usr/bin/env bash
# Napel set-up
set -euo pipefail
cd "$(dirname "$0")/.."

# Debian packages
# Install what is missing where this runs as root, as on a fresh machine of this kind.
echo "setup: checking the simulators and layout tools"
missing=""
for tool in ngspice iverilog vvp make klayout magic netgen python3; do
    command -v "$tool" >/dev/null || missing="$missing $tool"
done
if [ -n "$missing" ]; then
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: missing$missing; install the Debian packages ngspice iverilog make klayout magic netgen-lvs python3-venv"
        exit 1
    fi
    echo "setup: installing Debian packages for:$missing"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq ngspice iverilog make klayout magic netgen-lvs python3-venv >/dev/null
fi
for tool in ngspice iverilog vvp make klayout magic netgen; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is still missing"; exit 1; }
done

# Python packages in the project's venv
# Check the imports, not only the folder, so that a venv cut short by a failed install is mended.
if build/venv/bin/python -c "import numpy, pytest, gdstk, matplotlib" 2>/dev/null; then
    echo "setup: build/venv has numpy, pytest, gdstk and matplotlib"
else
    echo "setup: installing numpy, pytest, gdstk and matplotlib into build/venv"
    python3 -m venv build/venv
    build/venv/bin/pip install -q --no-cache-dir --disable-pip-version-check numpy pytest gdstk matplotlib
fi
touch build/venv/ready
