#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh  Install the packages that Wicorr uses
# ----------------------------------------------------------------------------
set -euo pipefail

# ---- system packages -------------------------------------------------------
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make patch > /dev/null

# ---- tools from the machine image ------------------------------------------
for tool in signoff ngspice python3 magic klayout; do
	command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "missing PDK: set PDK_ROOT to the folder that holds sky130A" >&2; exit 1; }

# ---- Python packages -------------------------------------------------------
python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
