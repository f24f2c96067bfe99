#!/bin/sh
# Regenerate every leaf schematic and symbol in xschem/ from its script (any working directory).
set -e
cd "$(dirname "$0")"
export PYTHONDONTWRITEBYTECODE=1
for s in bias_cgm vc_mon vc_ref cp sc_filter noc_pfd tspc_div4_div678 conv pbuf_drv ring; do
  python3 "$s.py"
done
