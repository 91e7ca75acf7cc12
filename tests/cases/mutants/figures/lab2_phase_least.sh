#!/bin/bash
# DELIBERATE TEST BUG (applied to a scratch copy only, never to the product):
# the Lab 2 judge keeps the LEAST phase-spacing error over phases and cycles instead of the
# greatest (min for max in ilfd_phase_error).
set -e
f=labs/lab2-ilfd/benches/ilfd_judge.tcl
grep -q 'set worst \[expr {max(\$worst, \$e)}\]' $f
sed -i 's/set worst \[expr {max(\$worst, \$e)}\]/set worst [expr {$worst == 0 ? $e : min($worst, $e)}]/' $f
grep -q 'min(\$worst, \$e)' $f
