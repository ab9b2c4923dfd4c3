#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# versions.sh   Versions of the simulators the benches need
# -----------------------------------------------------------------------------
set -u

# least versions, those the benches were run with
NGSPICE=45
ICARUS=13.0
VERILATOR=5.046

status=0

# true where $1 is at least $2
at_least() {
    [ "$(printf '%s\n%s\n' "$1" "$2" | sort -V | head -n 1)" = "$2" ]
}

# tool, its command, the version read from its own report, the least version
check() {
    local tool=$1 command=$2 found=$3 needed=$4
    local path
    if ! path=$(command -v "$command"); then
        echo "versions: $tool not found ($command is not on PATH), $needed or later needed" >&2
        status=1
    elif [ -z "$found" ]; then
        echo "versions: $tool version not read from $path, $needed or later needed" >&2
        status=1
    elif ! at_least "$found" "$needed"; then
        echo "versions: $tool $found found ($path), $needed or later needed" >&2
        status=1
    else
        echo "versions: $tool $found ($path)"
    fi
}

# first group of a sed pattern in a command's report
first_match() {
    local pattern=$1
    shift
    "$@" 2>&1 | sed -n "s/$pattern/\1/p" | head -n 1
}

check ngspice ngspice "$(first_match '.*ngspice-\([0-9][0-9.]*\).*' ngspice -v)" "$NGSPICE"

icarus=$(first_match '^Icarus Verilog version \([0-9][0-9.]*\).*' iverilog -V)
check "Icarus Verilog (iverilog)" iverilog "$icarus" "$ICARUS"

# A .vvp file runs only on the runtime of its own version, and ngspice's
# d_cosim loads Icarus's runtime library, so iverilog and vvp must agree.
runtime=$(first_match '^Icarus Verilog runtime version \([0-9][0-9.]*\).*' vvp -V)
check "Icarus Verilog runtime (vvp)" vvp "$runtime" "$ICARUS"
if [ -n "$icarus" ] && [ -n "$runtime" ] && [ "$icarus" != "$runtime" ]; then
    echo "versions: iverilog $icarus and vvp $runtime differ, both $ICARUS or later needed" >&2
    status=1
fi

check Verilator verilator "$(first_match '^Verilator \([0-9][0-9.]*\).*' verilator --version)" \
    "$VERILATOR"

[ "$status" -eq 0 ] || echo "versions: put the tools named above first on PATH" >&2
exit "$status"
