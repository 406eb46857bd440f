#!/usr/bin/env bash
# Install what ovgate needs and is missing: the Python packages into a venv, the EDA tools
# from Debian where the machine lacks them. Safe to re-run.
set -euo pipefail
PYTHON=${1:-python3}
VENV=${2:-.venv}
missing=()
for t in magic netgen ngspice klayout iverilog yosys openroad sta setarch; do
  command -v "$t" >/dev/null || missing+=("$t")
done
if ((${#missing[@]})); then
  echo "[setup] missing tools: ${missing[*]}; trying apt-get" >&2
  declare -A pkg=([magic]=magic [netgen]=netgen-lvs [ngspice]=ngspice [klayout]=klayout
                  [iverilog]=iverilog [yosys]=yosys [openroad]=openroad [sta]=opensta
                  [setarch]=util-linux)
  if command -v apt-get >/dev/null && [ "$(id -u)" = 0 ]; then
    apt-get update -qq || true
    for t in "${missing[@]}"; do apt-get install -y -qq "${pkg[$t]}" || echo "[setup] could not install $t" >&2; done
  fi
  for t in "${missing[@]}"; do
    command -v "$t" >/dev/null || { echo "[setup] error: '$t' is required and not installable here" >&2; exit 1; }
  done
fi
# the same refusals, in the same words, as every ovgate stage (tools.need_kit)
kit=${PDK:-sky130A}
[ -n "${PDK_ROOT:-}" ] || { echo "[setup] error: PDK_ROOT is not set: it must point at the folder holding sky130A" >&2; exit 1; }
[ -d "$PDK_ROOT/$kit" ] || { echo "[setup] error: kit '$kit' not found: $PDK_ROOT/$kit missing (PDK_ROOT=$PDK_ROOT, PDK=$kit)" >&2; exit 1; }
[ "$kit" = sky130A ] || { echo "[setup] error: kit '$kit' is not sky130A, the kit the rule table is for (PDK_ROOT=$PDK_ROOT, PDK=$kit)" >&2; exit 1; }
[ -x "$VENV/bin/python" ] || "$PYTHON" -m venv "$VENV"
"$VENV/bin/python" -m pip install -q --upgrade pip
"$VENV/bin/python" -m pip install -q -e ".[test]"
echo "[setup] ok: $("$VENV/bin/python" -c 'import klayout, sys; print("python", sys.version.split()[0], "klayout", klayout.__version__)')" >&2
