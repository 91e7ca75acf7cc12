#!/bin/bash
# DELIBERATE TEST BUG (applied to a scratch copy only, never to the product):
# the KLayout report's count is read as its <category> elements (the categories the
# deck declares, and each item's) instead of its <item>s.
set -e
f=lib/eda.tcl
grep -q 'return \[regexp -all {<item>} \$x\]' $f
sed -i 's/return \[regexp -all {<item>} \$x\]/return [regexp -all {<category>} $x]/' $f
grep -q 'return \[regexp -all {<category>} \$x\]' $f
