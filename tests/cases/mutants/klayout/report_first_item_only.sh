#!/bin/bash
# DELIBERATE TEST BUG (applied to a scratch copy only, never to the product):
# the KLayout report's categories are read from its first item only.
set -e
f=lib/eda.tcl
grep -q 'foreach {- c} \[regexp -all -inline {<item>' $f
sed -i 's/foreach {- c} \[regexp -all -inline {<item>/foreach {- c} [regexp -inline {<item>/' $f
grep -q 'foreach {- c} \[regexp -inline {<item>' $f
