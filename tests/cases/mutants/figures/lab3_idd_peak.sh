#!/bin/bash
# DELIBERATE TEST BUG (applied to a scratch copy only, never to the product):
# the Lab 3 bench reports the PEAK supply current instead of the mean (max for avg).
set -e
f=labs/lab3-prescaler/benches/prescaler_ratio.spice
grep -q 'meas tran iavg avg i(VDUT)' $f
sed -i 's/meas tran iavg avg i(VDUT)/meas tran iavg max i(VDUT)/' $f
grep -q 'meas tran iavg max i(VDUT)' $f
