#!/bin/sh
# Leaf netlists of the work tree against those of commit REF, by netgen. Usage: mk/netgen_leaves.sh REF
set -u

ref=${1:?usage: mk/netgen_leaves.sh REF}
root=$(git rev-parse --show-toplevel) || exit 1
out="$root/build/netgen"
reference="$out/reference"
cells="plavon_bias plavon_cmp plavon_timing plavon_lcbc plavon_ctrl"

rm -rf "$out"
mkdir -p "$reference"
commit=$(git -C "$root" rev-parse --short "$ref") || exit 1

# reference netlists from a clean copy of REF
git -C "$root" archive "$ref" | tar -x -C "$reference" || exit 1
if ! make -C "$reference" build > "$out/reference_build.log" 2>&1; then
    echo "make build failed at $ref, see $out/reference_build.log"
    exit 1
fi
if ! make -C "$root" build > "$out/build.log" 2>&1; then
    echo "make build failed in the work tree, see $out/build.log"
    exit 1
fi

failed=0
printf '%-15s %s\n' cell "netgen verdict (reference $ref at $commit)"
for cell in $cells; do
    log="$out/$cell.log"
    netgen -batch lvs "$reference/build/leaf/$cell.spice $cell" "$root/build/leaf/$cell.spice $cell" \
        "$root/mk/netgen_leaves.tcl" "$log" > "$out/$cell.stdout" 2>&1
    # a missing log or final line is a failure, never a match
    verdict=$(grep -h '^Final result:' "$log" 2>/dev/null | tail -n 1 | sed 's/^Final result: *//')
    if [ -z "$verdict" ]; then
        verdict="no verdict, see $out/$cell.stdout"
        failed=1
    elif grep -q 'Property errors were found' "$log"; then
        verdict="$verdict Property errors were found."
        failed=1
    elif ! echo "$verdict" | grep -q '^Circuits match'; then
        failed=1
    fi
    printf '%-15s %s\n' "$cell" "$verdict"
done

if [ "$failed" -ne 0 ]; then
    echo "MISMATCH: logs in $out"
    exit 1
fi
echo "MATCH: every leaf agrees with $ref, device properties included"
