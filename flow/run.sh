#!/bin/sh
# ==============================================================================
# run.sh   Sequencer through the stock flow into a work folder
# ==============================================================================

set -eu

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=$(realpath -m "$1")

case "$work/" in
    "$(realpath -m "$FLOW_HOME")"/*|"$root"/|"$root"/rtl/*|"$here"/*)
        echo "flow/run.sh: $work is inside the flow or the sources" >&2
        exit 2
        ;;
esac
mkdir -p "$work"

# One thread, so that the flow is one heavy process
exec make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
    FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 finish
