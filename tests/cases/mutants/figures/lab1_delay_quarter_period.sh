#!/bin/bash
# DELIBERATE TEST BUG (applied to a scratch copy only, never to the product):
# the Lab 1 delay row takes a quarter of the ring's period for the stage delay (T/4 for T/8:
# four stages, the inversion forgotten).
set -e
f=labs/lab1-delaycell/benches/delay_ring.tcl
grep -q 'expr {1e6 / (8.0 \* \$f)}' $f
sed -i 's|expr {1e6 / (8.0 \* \$f)}|expr {1e6 / (4.0 * $f)}|' $f
grep -q 'expr {1e6 / (4.0 \* \$f)}' $f
