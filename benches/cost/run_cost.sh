#!/usr/bin/env bash
# usage: run_cost.sh NETLIST OUTDIR
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 NETLIST OUTDIR" >&2
    exit 2
fi
netlist=$1
outdir=$2
bench_dir=$(cd "$(dirname "$0")" && pwd)

export PDK=ihp-sg13g2
: "${PDK_ROOT:?PDK_ROOT must point at the kit installation}"
export PDK_ROOT
export OMP_NUM_THREADS=1

spiceinit=$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit
for file in "$netlist" "$bench_dir/power_cost.sp" "$spiceinit"; do
    if [ ! -f "$file" ]; then
        echo "error: $file not found" >&2
        exit 1
    fi
done

# port order
# The deck connects the cell by position, so a netlist whose ports are
# ordered differently (as an extractor may write them) is refused.
ports=$(awk '
    tolower($1) == ".subckt" && tolower($2) == "cascode_main" { inside = 1; for (i = 3; i <= NF; i++) printf "%s ", $i; next }
    inside && $1 == "+" { for (i = 2; i <= NF; i++) printf "%s ", $i; next }
    inside && /^\+/ { sub(/^\+/, ""); printf "%s ", $0; next }
    inside { exit }
' "$netlist" | tr '[:lower:]' '[:upper:]' | xargs)
if [ "$ports" != "IN_P IN_N OUT_P OUT_N VCB VSS" ]; then
    echo "error: cascode_main ports are '$ports', expected 'IN_P IN_N OUT_P OUT_N VCB VSS'" >&2
    exit 1
fi

# run folder
mkdir -p "$outdir"
cp "$bench_dir/power_cost.sp" "$outdir/power_cost.sp"
cp "$netlist" "$outdir/cascode_main.spice"
cp "$spiceinit" "$outdir/.spiceinit"

log=$outdir/power_cost.log
status=0
(cd "$outdir" && ngspice -b power_cost.sp) > "$log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    echo "error: ngspice exited with $status, see $log" >&2
    exit 1
fi
if grep -Eiq '^error|error:|timestep too small|aborted|singular matrix' "$log"; then
    echo "error: ngspice reported a failure, see $log" >&2
    grep -Ei '^error|error:|timestep too small|aborted|singular matrix' "$log" | head -5 >&2
    exit 1
fi

# figures
value() {
    local found
    found=$(grep -E "^$1" "$log" | tail -1 | sed -E 's/.*=[[:space:]]*//' | tr -d '[:space:]')
    if ! [[ $found =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
        echo "error: no number for '$1' in $log" >&2
        return 1
    fi
    echo "$found"
}

cpu_s=$(value 'Total analysis time \(seconds\) =')
tran_cpu_s=$(value 'Transient analysis time =')
accepted=$(value 'Accepted timepoints =')
periods=$(value 'periods =')
planned=$(value 'periods_planned =')
points=$(value 'points =')
pout_dbm=$(value 'pout_dbm =')

awk -v cpu="$cpu_s" -v tran="$tran_cpu_s" -v accepted="$accepted" \
    -v periods="$periods" -v planned="$planned" -v points="$points" -v pout="$pout_dbm" 'BEGIN {
    if (cpu <= 0 || periods <= 0 || points <= 0) {
        print "error: cpu time, periods and points must be positive" > "/dev/stderr"
        exit 1
    }
    if (periods < planned - 0.01) {
        printf "error: transient stopped after %.2f of %d periods\n", periods, planned > "/dev/stderr"
        exit 1
    }
    printf "cpu_s = %.3f\n", cpu
    printf "tran_cpu_s = %.3f\n", tran
    printf "periods = %.2f\n", periods
    printf "points = %d\n", points
    printf "accepted_points = %d\n", accepted
    printf "cpu_ms_per_period = %.2f\n", 1e3 * cpu / periods
    printf "cpu_us_per_point = %.1f\n", 1e6 * cpu / points
    printf "pout_dbm = %.2f\n", pout
}'
