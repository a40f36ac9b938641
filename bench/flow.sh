#!/bin/bash
# Hayslew gain decoder flow bench

set -uo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

# Run the flow in this bench's own folder, so that build/ stays as make flow left it.
[ -f "$root/flow/run.sh" ] || { echo "flow.sh: failed: flow/run.sh is missing"; exit 1; }
bash "$root/flow/run.sh" "$work"
