#!/bin/bash
# DELIBERATE TEST BUG (applied to a scratch copy only, never to the product):
# the Lab 1 gain bench divides a latched cell's level L, not the output step 2 L, by the
# trip width (a bistable cell's gain half of what it is).
set -e
f=labs/lab1-delaycell/benches/delaycell_dcgain.spice
grep -q '^  let gain = 2\*\$levv/width$' $f
sed -i 's|^  let gain = 2\*\$levv/width$|  let gain = $levv/width|' $f
grep -q '^  let gain = \$levv/width$' $f
