#!/usr/bin/env bash
# Place and route the chain block with ORFS, then time it with our own STA
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

export IFFY_ROOT=$root
export IFFY_CELLS=${IFFY_CELLS:-BSFF_X1 MAJ3_X1 SYNCGEN_X1}
export IFFY_LEF_DIR=${IFFY_LEF_DIR:-$root/lef}
export IFFY_GDS_DIR=${IFFY_GDS_DIR:-$root/build/gds}
export IFFY_LIB_DIR=${IFFY_LIB_DIR:-$root/lib}
export NUM_CORES=${NUM_CORES:-$(nproc)}
export TMPDIR=/tmp
python=${PYTHON:-$root/.venv/bin/python}
out=$root/build/block
reports=${IFFY_REPORTS:-$root/build/reports}
command=${IFFY_COMMAND:-make -C block}

# The committed reports must name a committed revision, so a tree with changes is refused
# before the flow starts. They are written to build/ first and copied only once both scripts
# have passed on an unchanged tree, because the first report written would dirty the tree
# for the second.
mkdir -p "$reports"
revision=
written=$reports
if [[ $(cd "$reports" && pwd -P) == $(cd "$root/reports" 2>/dev/null && pwd -P) ]]; then
    revision=$(git -C "$root" describe --always --dirty)
    if [[ $revision == *-dirty ]]; then
        echo "run.sh: the tree has uncommitted changes ($revision); commit them before writing reports/" >&2
        exit 1
    fi
    written=$root/build/reports/committed
    rm -rf "$written"
    mkdir -p "$written"
fi

# views
missing=0
for cell in $IFFY_CELLS; do
    for view in "$IFFY_LEF_DIR/$cell.lef" "$IFFY_GDS_DIR/$cell.gds" "$root/cells/$cell.cdl"; do
        [[ -f $view ]] || { echo "run.sh: missing $view" >&2; missing=1; }
    done
done
for corner in typ slow; do
    [[ -f $IFFY_LIB_DIR/iffy_$corner.lib ]] || { echo "run.sh: missing $IFFY_LIB_DIR/iffy_$corner.lib" >&2; missing=1; }
done
(( missing == 0 )) || exit 1

# platform copy
# ORFS reads the platform from PLATFORM_DIR, so we give it a private copy
# with our CDL added and leave the installed one alone.
scratch=$(mktemp -d /tmp/iffy-chain-block.XXXXXX)
trap 'rm -rf "$scratch"' EXIT
export IFFY_PLATFORM=$scratch/platform
mkdir -p "$IFFY_PLATFORM"
tar -C "$FLOW_HOME/platforms/ihp-sg13g2" --exclude='RM_IHPSG13_*' -cf - . | tar -C "$IFFY_PLATFORM" -xf -
cat "$IFFY_PLATFORM/cdl/sg13g2_stdcell.cdl" $(for cell in $IFFY_CELLS; do echo "$root/cells/$cell.cdl"; done) \
    > "$IFFY_PLATFORM/cdl/iffy_chain.cdl"

# flow
rm -rf "$out"
mkdir -p "$out"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/block/config.mk" \
    > "$out/flow.log" 2>&1 || { tail -n 40 "$out/flow.log" >&2; echo "run.sh: ORFS failed, see build/block/flow.log" >&2; exit 1; }
echo "run.sh: ORFS finished in $(( $(date +%s) - start )) s"

# results
results=$out/flow/results/ihp-sg13g2/chain/base
for file in 6_final.odb 6_final.gds 6_final.v 6_final.sdc 6_final.spef; do
    [[ -s $results/$file ]] || { echo "run.sh: ORFS wrote no $file" >&2; exit 1; }
    cp "$results/$file" "$out/$file"
done

# timing
status=0
"$python" "$root/block/sta.py" --block "$out" --lib-dir "$IFFY_LIB_DIR" --lef-dir "$IFFY_LEF_DIR" \
    --report "$written/block_sta.md" --command "$command" || status=1

# SYNCGEN_X1 on its clock leaf
"$python" "$root/block/syncgen_leaf.py" --block "$out" --lib-dir "$IFFY_LIB_DIR" --lef-dir "$IFFY_LEF_DIR" \
    --report "$written/syncgen_leaf.md" --command "$command" || status=1

# committed reports
if [[ -n $revision ]]; then
    now=$(git -C "$root" describe --always --dirty)
    if (( status != 0 )); then
        echo "run.sh: a check failed, so reports/ is left as it was; see $written" >&2
    elif [[ $now != "$revision" ]]; then
        echo "run.sh: the tree changed from $revision to $now during the run; reports/ is left as it was" >&2
        status=1
    else
        cp "$written/block_sta.md" "$written/syncgen_leaf.md" "$reports/"
    fi
fi
exit $status
