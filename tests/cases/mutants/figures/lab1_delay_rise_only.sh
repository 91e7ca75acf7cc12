#!/bin/bash
# DELIBERATE TEST BUG (applied to a scratch copy only, never to the product):
# the Lab 1 delay bench reports the rising edge's delay as the cell's delay (one edge for
# the mean of both).
set -e
f=labs/lab1-delaycell/benches/delaycell_delay.spice
grep -q '^let tpd_ps = (tphl + tplh)/2$' $f
sed -i 's|^let tpd_ps = (tphl + tplh)/2$|let tpd_ps = tplh|' $f
grep -q '^let tpd_ps = tplh$' $f
