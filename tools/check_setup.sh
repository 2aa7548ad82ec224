#!/usr/bin/env bash
# Checks that the tools and the kit a target needs are present, one clear line for the first missing one.
set -u
for tool in "$@"; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "make: '$tool' is not installed or not on PATH; this target needs it" >&2
        exit 1
    fi
done
pdk_root=${PDK_ROOT:-/opt/pdk}
if [ ! -d "$pdk_root/sky130A/libs.tech/ngspice" ] || [ ! -d "$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd" ]; then
    echo "make: the sky130A kit is not under PDK_ROOT=$pdk_root (set PDK_ROOT to the folder that holds sky130A)" >&2
    exit 1
fi
exit 0
