#!/bin/bash
# DELIBERATE TEST BUG (applied to a scratch copy only, never to the product):
# the Lab 3 bench times a phase step's add against the old phase's RISING edge delay and
# its removal against the new phase's FALLING edge delay (a swapped edge in
# prescaler_timing_margin).
set -e
f=labs/lab3-prescaler/benches/prescaler_ratio.spice
grep -q '(d - dpf\[kold\])' $f
grep -q '(d - dpr\[\$k\])' $f
sed -i 's/(d - dpf\[kold\])/(d - dpr[kold])/; s/(d - dpr\[\$k\])/(d - dpf[$k])/' $f
grep -q '(d - dpr\[kold\])' $f
grep -q '(d - dpf\[\$k\])' $f
