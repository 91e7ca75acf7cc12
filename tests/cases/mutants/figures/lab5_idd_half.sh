#!/bin/bash
# DELIBERATE TEST BUG (applied to a scratch copy only, never to the product):
# the Lab 5 sequence bench reports half of the supply current (a factor-2 error).
set -e
f=labs/lab5-handover/benches/divider_seq.spice
grep -q '^let idd = iavg\*1e3$' $f
sed -i 's/^let idd = iavg\*1e3$/let idd = iavg*0.5e3/' $f
grep -q 'iavg\*0.5e3' $f
