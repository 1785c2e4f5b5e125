#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# stages.sh   make test: suites, builds and sign-off runs, each timed
# ------------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/tests
status=0

stage() {
    local name=$1
    shift
    local start=$SECONDS
    "$@"
    local code=$?
    printf 'stage %-16s %5d s  exit %d\n' "$name" $((SECONDS - start)) "$code"
    return $code
}

# tcltest suites
stage tests tclsh tests/all.tcl | tee build/tests/summary.txt
[ "${PIPESTATUS[0]}" -eq 0 ] || status=1
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' build/tests/summary.txt | tail -n 1)
[ -n "$summary" ] || { summary="0 passed, 1 failed"; status=1; }

# layouts and netlists from source
rm -rf build/gds build/netlist
stage layouts make --no-print-directory halver.gds halver.spice || status=1

# own layout checks on the built GDS
stage centroid make --no-print-directory centroid-check || status=1
stage rings make --no-print-directory ring-check || status=1

# sign-off runs
for config in signoff/halver.toml; do
    stage "$(basename "$config" .toml)" signoff run "$config" ${SIGNOFF_JOBS:+-j "$SIGNOFF_JOBS"} || status=1
done

# second methods at tt, on the sign-off run's own tt runs
stage second make --no-print-directory second SECOND_RUNS=build/signoff/halver/spec || status=1

echo
echo "signoff/pending:"
grep -vE '^\s*(#|$)' signoff/pending || echo "  (empty)"
echo
echo "tests/misses:"
grep -vE '^\s*(#|$)' tests/misses || echo "  (none)"
echo
echo "$summary"
exit $status
