#!/bin/bash
# DELIBERATE TEST BUG (applied to a scratch copy only, never to the product):
# the KLayout full deck runs without its back-end-of-line group (li, metals, vias;
# the floating-metal checks sit inside it).
set -e
f=lib/eda.tcl
grep -q -- '-rd beol=true' $f
sed -i 's/-rd beol=true/-rd beol=false/' $f
! grep -q -- '-rd beol=true' $f
