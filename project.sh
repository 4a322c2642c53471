#!/usr/bin/env bash
# Set up a fresh machine and run one make target (typical, test, ...).
set -euo pipefail
cd "$(dirname "$0")"

# SYSTEM PACKAGES
packages=(make python3 python3-venv rsync)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends "${missing[@]}"
fi

# The simulator, the logic compiler, the layout tools and the sign-off command come with the machine.
for tool in ngspice verilator klayout magic netgen signoff; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

# PYTHON FOR THE MEASUREMENT TESTS
if [ ! -x build/venv/bin/pytest ]; then
    /usr/bin/python3 -m venv build/venv
    build/venv/bin/pip install --quiet --disable-pip-version-check pytest
fi
export PATH="$PWD/build/venv/bin:$PATH"

exec make "${@:-typical}" PYTHON=build/venv/bin/python
