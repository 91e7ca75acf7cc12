#!/bin/bash
# DELIBERATE TEST BUG (applied to a scratch copy only, never to the product):
# the Lab 1 gain bench takes every cell for bistable (issue 48's fault: a monostable cell's
# figure becomes an output step over a trip width it does not have).
set -e
f=labs/lab1-delaycell/benches/delaycell_dcgain.spice
grep -q '^if \$a0v > 0$' $f
sed -i 's|^if \$a0v > 0$|if $a0v > 1e30|' $f
grep -q '^if \$a0v > 1e30$' $f
