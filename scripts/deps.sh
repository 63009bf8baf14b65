#!/bin/sh
# Tool check and set-up for HEARS

set -eu

echo "deps: checking tools"
missing=""
for tool in ngspice iverilog vvp magic python3 make; do
    if command -v "$tool" >/dev/null 2>&1; then
        echo "deps: $tool at $(command -v "$tool")"
    else
        missing="$missing $tool"
    fi
done

# install what Debian serves
if [ -n "$missing" ]; then
    echo "deps: installing$missing"
    packages=""
    for tool in $missing; do
        case "$tool" in
            vvp) packages="$packages iverilog" ;;
            *) packages="$packages $tool" ;;
        esac
    done
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q $packages
fi

# d_cosim needs ngspice's Icarus bridge
if ! ls /usr/local/lib/ngspice/ivlng.so /usr/lib/*/ngspice/ivlng.so /usr/lib/ngspice/ivlng.so 2>/dev/null | head -n 1 | grep -q ivlng; then
    echo "deps: ngspice has no ivlng.so, so d_cosim cannot run Icarus" >&2
    exit 1
fi

# Python packages that the scripts import
if ! python3 -c 'import numpy' 2>/dev/null; then
    echo "deps: installing numpy"
    python3 -m pip install --quiet numpy
fi
if ! python3 -c 'import matplotlib' 2>/dev/null; then
    echo "deps: installing matplotlib"
    python3 -m pip install --quiet matplotlib
fi

# the controller's place and route uses the stock OpenROAD flow of this machine
for tool in yosys openroad klayout; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "deps: $tool is missing; the OpenROAD flow comes with the machine, not with this project" >&2
        exit 1
    fi
done
if [ ! -f "${FLOW_HOME:-/nonexistent}/Makefile" ]; then
    echo "deps: FLOW_HOME does not hold the OpenROAD flow's Makefile" >&2
    exit 1
fi

if ! command -v signoff >/dev/null 2>&1; then
    echo "deps: the signoff command is missing; it is installed with the machine, not by this project" >&2
    exit 1
fi
echo "deps: done"
