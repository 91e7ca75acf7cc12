#!/usr/bin/env bash
# `make test` on a 2-core CI machine: most test stages keep one core busy (one grader,
# one transient at a time), so two runners side by side, each on half of the test files,
# fill both cores.  Each runner writes its own log; both logs are printed, and the
# closing line sums them: "N passed, N failed".
# Runner B keeps test_lab3 before test_lab4 (the N = 519 chain of test_lab4's chain form
# takes the prescaler's RC netlist test_lab3's reference layout run leaves in build/lab3)
# and test_lab4 before test_faults (the faults reuse the routed counters).  The split
# (stage times in the README), each runner about half of the work: Lab 1 and Lab 2 (its
# RC-extracted swept-injection runs are the longest stage), the bad-input cases (own work
# folders) and the quick tests in A; Lab 3, Lab 4 (its chain form with the RF-driven N = 519
# chain beside it), the Lab 5 stages, the Lab 2 layout (own folder, build/cases/lab2layout)
# and the deliberate bugs (scratch copies of the tree, nothing another runner writes) in B.
# Nothing in B waits for A: the hand-over (test_lab5) runs the sign-off flows of the blocks
# it needs itself, keyed by their sources.
# test_lab5_divider runs after test_lab5 in B: it reuses the whole-divider layout the
# hand-over drew there (by its key) and adds 48-55 s (the planted fault's run); the
# divider's own flow adds 46-59 s to test_lab5 on a fresh build, and its RC extraction
# (rcx rows, 2026-12-17) 7-14 s more (the planted runs skip it with -rc 0).
set -u
cd "$(dirname "$0")/.."
mkdir -p build
a="tests/test_lab1.tcl tests/test_lab2.tcl tests/test_bad_input.tcl tests/test_rcx.tcl tests/test_lib.tcl tests/test_gates.tcl tests/test_open.tcl"
b="tests/test_lab3.tcl tests/test_lab4.tcl tests/test_faults.tcl tests/test_lab5.tcl tests/test_lab5_divider.tcl tests/test_lab2_layout.tcl tests/test_mutants.tcl"
# after both: the hand-over datasheet held against the rows both runners' reference
# tests saved under build/results (seconds); every reported figure against a known answer
# and an independent measurement of the reference (the rows both runners saved).  The
# deliberate bugs (tests/test_mutants.tcl), which must FAIL those known-answer checks or
# the KLayout rule-group test of test_faults.tcl, run in A on scratch copies.
c="tests/test_datasheet.tcl tests/test_figures.tcl"
# each runner gets half the cores for its own ngspice pool (unless IVDL_JOBS is set), so
# that the two never oversubscribe the machine and per-job timeouts keep their meaning
# (runner C, alone after both, gets them all)
jobs_c=${IVDL_JOBS:-$(nproc)}
if [ -z "${IVDL_JOBS:-}" ]; then
    n=$(nproc); export IVDL_JOBS=$(( n / 2 > 0 ? n / 2 : 1 ))
fi
t0=$(date +%s)
# each runner writes the open-list entries its tests confirmed (tests/run.tcl)
rm -f build/test-a.open build/test-b.open build/test-c.open
# build/results holds the rows of this run's reference grades only (present_rows in
# tests/run.tcl), not those of an earlier `make` or `make test`
rm -rf build/results
# Progress while the runners work: each stage's start and each test's verdict as it comes,
# with its runner and the seconds since the start (the whole logs follow at the end).  A run
# stopped from outside (a CI time limit) still shows which tests ended and where it was.
progress() {
    tail --pid="$2" -n +1 -F "$1" 2>/dev/null | grep --line-buffered -E '^(ok|FAIL|==) ' |
        while IFS= read -r l; do echo "[$3 $(( $(date +%s) - t0 )) s] ${l:0:150}"; done
}
IVDL_OPEN_CONFIRMED=build/test-a.open tclsh tests/run.tcl $a > build/test-a.log 2>&1 & pa=$!
IVDL_OPEN_CONFIRMED=build/test-b.open tclsh tests/run.tcl $b > build/test-b.log 2>&1 & pb=$!
progress build/test-a.log $pa A & fa=$!
progress build/test-b.log $pb B & fb=$!
wait $pa; wait $pb; wait $fa $fb
IVDL_JOBS=$jobs_c IVDL_OPEN_CONFIRMED=build/test-c.open tclsh tests/run.tcl $c > build/test-c.log 2>&1 & pc=$!
progress build/test-c.log $pc C & fc=$!
wait $pc; wait $fc
echo "=== the whole logs"
p=0; f=0
for l in build/test-a.log build/test-b.log build/test-c.log; do
    echo "=== runner log $l"
    last=$(tail -n 1 "$l")
    head -n -1 "$l"
    if [[ $last =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed ]]; then
        p=$((p + BASH_REMATCH[1])); f=$((f + BASH_REMATCH[2]))
    else
        echo "runner $l ended without its summary line: $last"; f=$((f + 1))
    fi
done
echo "time total (two runners side by side, then the datasheet check) $(( $(date +%s) - t0 )) s"
# the open list (spec/open.tcl) just before the closing line: an entry listed as
# measured in CI that no test confirmed is a failure
tclsh spec/print_open.tcl -confirmed "build/test-a.open build/test-b.open build/test-c.open" || f=$((f + 1))
# the last lines name what failed and where the time went: a CI page that shows only the
# end of the output still tells which tests to look at and how fast the machine ran
for l in build/test-a.log build/test-b.log build/test-c.log; do
    echo "stage times, $(basename "$l" .log): $(awk '/^time per stage:/ {s = 1; next} s && /^  test_/ {printf "%s %s s; ", $1, $2} /^time total/ {s = 0}' "$l")"
    grep -h '^failures: ' "$l" | cut -c1-600
done
echo "$p passed, $f failed"
[ "$f" -eq 0 ]
