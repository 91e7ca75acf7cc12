#!/bin/bash
# DELIBERATE TEST BUG (applied to a scratch copy only, never to the product):
# the floating-metal group is left off the KLayout command line (the deck then
# runs it not at all: a group runs only when told to).
set -e
f=lib/eda.tcl
grep -q -- ' -rd floating_met=true' $f
sed -i 's/ -rd floating_met=true//' $f
! grep -q -- 'floating_met=' $f
