#!/bin/sh
# ------------------------------------------------------------------------------
# deps.sh    install and check the tools abceff needs
# ------------------------------------------------------------------------------

# Debian packages
missing=""
command -v tclsh8.6 >/dev/null 2>&1 || missing="$missing tcl8.6"
echo 'package require json; package require tcltest' | tclsh8.6 >/dev/null 2>&1 || missing="$missing tcllib"
[ -x /usr/bin/time ] || missing="$missing time"
command -v patch >/dev/null 2>&1 || missing="$missing patch"
command -v sha256sum >/dev/null 2>&1 || missing="$missing coreutils"
command -v iverilog >/dev/null 2>&1 || missing="$missing iverilog"
command -v gnuplot >/dev/null 2>&1 || missing="$missing gnuplot-nox"
if [ -n "$missing" ]; then
    echo "installing:$missing"
    if [ "$(id -u)" = 0 ]; then
        apt-get update -qq && apt-get install -y -qq $missing >/dev/null || exit 1
    else
        sudo apt-get update -qq && sudo apt-get install -y -qq $missing >/dev/null || exit 1
    fi
fi

# tools that no package here provides
status=0
for tool in ngspice sta yosys yosys-abc iverilog vvp signoff; do
    if ! command -v $tool >/dev/null 2>&1; then
        echo "missing tool: $tool (abceff needs ngspice 45, OpenSTA, Yosys with yosys-abc, Icarus Verilog and signoff on PATH)"
        status=1
    fi
done
if command -v ngspice >/dev/null 2>&1 && ! ngspice -v 2>&1 | grep -q 'ngspice-45'; then
    echo "wrong ngspice: $(ngspice -v 2>&1 | grep ngspice- | head -n 1); abceff needs ngspice 45"
    status=1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "missing kit: PDK_ROOT must hold sky130A"
    status=1
fi

# flow platform that tests/mac.test compares its left-out cells with
platform="${FLOW_HOME:-}/platforms/sky130hd/config.mk"
if [ -z "${FLOW_HOME:-}" ]; then
    echo "missing flow: FLOW_HOME is not set; tests/mac.test needs \$FLOW_HOME/platforms/sky130hd/config.mk"
    status=1
elif [ ! -f "$platform" ]; then
    echo "missing flow: $platform not found; tests/mac.test needs the sky130hd platform of the OpenROAD flow"
    status=1
fi
exit $status
