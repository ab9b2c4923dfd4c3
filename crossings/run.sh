#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh   Block benches once at the corner crossings
# -----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."

crossings=${CROSSINGS:-"ss_cold ff_hot ss_rclow ff_rchigh"}
benches=${CROSS_BENCHES:-"bias_currents vco_start vco_bank div23_ratio div23_window \
counter_ratio pfd_reset cp_current qdac_gain lpf_ac"}
flags=${CROSS_FLAGS:-}

# configuration and corner of each crossing
where() {
    case $1 in
        ss_cold)   echo "signoff/pll.toml --corner ss_hot --at temp=-40" ;;
        ff_hot)    echo "signoff/pll.toml --corner ff_cold --at temp=85 --at vdd=1.71" ;;
        ss_rclow)  echo "crossings/crossings.toml --corner ss_rclow" ;;
        ff_rchigh) echo "crossings/crossings.toml --corner ff_rchigh" ;;
        *)         return 1 ;;
    esac
}

mkdir -p build
status=0
for crossing in $crossings; do
    if ! args=$(where "$crossing"); then
        echo "crossings: unknown crossing $crossing" >&2
        exit 2
    fi
    for bench in $benches; do
        out=build/cross-$bench-$crossing
        log=build/cross-$bench-$crossing.log
        began=$(date +%s)
        # shellcheck disable=SC2086
        signoff sim $args $flags -j 1 --out "$out" "$bench" >"$log" 2>&1
        code=$?
        seconds=$(( $(date +%s) - began ))

        # A bench's error line or a non-zero *errors figure fails the run.
        # ngspice's own failed measures are left to signoff, which voids the
        # run unless the bench lists them in may_fail.
        errors=$(find "$out" -name run.log -exec cat {} + 2>/dev/null | awk '
            /^Error: measure/                   { next }
            /^[a-z0-9_]+ = [-+0-9.e]+$/         { if ($1 ~ /errors/ && $3 + 0 != 0) n++; next }
            tolower($0) ~ /error/               { n++ }
            END                                 { print n + 0 }')
        verdict=pass
        if [ "$code" -ne 0 ] || [ "$errors" -ne 0 ]; then
            verdict=FAIL
            status=1
        fi
        printf "%s  %-10s %-14s %-4s exit %-3s errors %-3s %5s s   signoff sim %s%s -j 1 --out %s %s\n" \
            "$(date -u +%H:%M)" "$crossing" "$bench" "$verdict" "$code" "$errors" "$seconds" \
            "$args" "${flags:+ $flags}" "$out" "$bench" \
            | tee -a build/crossings.txt
    done
done
exit $status
