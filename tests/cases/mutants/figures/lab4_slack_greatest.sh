#!/bin/bash
# DELIBERATE TEST BUG (applied to a scratch copy only, never to the product):
# the Lab 4 chain judge reports the GREATEST MC slack of a run instead of the least.
set -e
f=labs/lab4-divider/chain.tcl
grep -q 'return \[list \[lindex \[ivdl::rows::worst min \$slacks\] 0\]' $f
sed -i 's/return \[list \[lindex \[ivdl::rows::worst min \$slacks\] 0\]/return [list [lindex [ivdl::rows::worst max $slacks] 0]/' $f
grep -q 'worst max \$slacks' $f
