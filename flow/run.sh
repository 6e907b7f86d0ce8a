#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : stock ORFS flow on the Edelna sequencer
# ----------------------------------------------------------------------------

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="${FLOW_WORK:-$root/build/flow}"
cores="${FLOW_CORES:-2}"

test -f "$flow_home/Makefile" || { echo "run.sh: no ORFS flow in $flow_home" >&2; exit 1; }
sources=(rtl/edelna_seq.sv flow/config.mk flow/constraint.sdc
         flow/make_tracks.tcl flow/fastroute.tcl flow/write_cdl.tcl flow/run.sh)
mkdir -p "$work"
rm -f "$work/sources.sha256"

# Every work folder sits under build/flow, since FLOW_HOME is not ours to write.
start=$SECONDS
make -C "$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    EDELNA_ROOT="$root" \
    FLOW_HOME="$flow_home" \
    WORK_HOME="$work" \
    NUM_CORES="$cores" \
    "$@" finish 2>&1 | tee "$work/flow.log"

# CDL netlist for the transistor-level benches
results="$work/results/ihp-sg13g2/edelna_seq/base"
rm -f "$results/6_final.cdl"
FLOW_RESULTS="$results" \
STDCELL_CDL="${STDCELL_CDL:-$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl}" \
    "${OPENROAD_EXE:-openroad}" -no_init -no_splash -exit "$root/flow/write_cdl.tcl" \
    > "$work/cdl.log" 2>&1 || { cat "$work/cdl.log" >&2; echo "run.sh: write_cdl failed" >&2; exit 1; }

for name in 6_final.odb 6_final.v 6_final.spef 6_final.sdc 6_final.cdl; do
    test -s "$results/$name" || { echo "run.sh: the flow left no $name" >&2; exit 1; }
done
(cd "$root" && sha256sum "${sources[@]}") > "$work/sources.sha256"
echo "run.sh: flow finished in $((SECONDS - start)) s"
