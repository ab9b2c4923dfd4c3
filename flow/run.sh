#!/bin/sh
# -----------------------------------------------------------------------------
# run.sh   Stock flow of pll_ctrl into a work folder
# -----------------------------------------------------------------------------
set -e
if [ $# -lt 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER [make targets]" >&2
    exit 2
fi
work=$(mkdir -p "$1" && cd "$1" && pwd)
shift
here=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# the flow writes caches under HOME, which may be empty
export HOME="$work/home"
mkdir -p "$HOME"

# Detailed routing and pin access spend about a third of their time in
# malloc. jemalloc, where installed, takes that down by about 30 %.
for allocator in /usr/lib/x86_64-linux-gnu/libjemalloc.so.2 /usr/lib64/libjemalloc.so.2; do
    if [ -z "${FLOW_NO_JEMALLOC:-}" ] && [ -f "$allocator" ]; then
        export LD_PRELOAD="$allocator${LD_PRELOAD:+:$LD_PRELOAD}"
        echo "run.sh: preloading $allocator" >&2
        break
    fi
done

# Two threads took the flow from 799 to 485 s on an idle machine, for 37 s
# more CPU and the same slack, power and violations. In CI the flow ends the
# benches, queued after the loop benches, so its wall time counts.
threads=${FLOW_CORES:-2}

exec make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
    NUM_CORES="$threads" OPENROAD_THREADS="$threads" \
    "${@:-finish}"
