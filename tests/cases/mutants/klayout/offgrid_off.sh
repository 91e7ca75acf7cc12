#!/bin/bash
# DELIBERATE TEST BUG (applied to a scratch copy only, never to the product):
# the KLayout full deck runs without its manufacturing-grid group.
set -e
f=lib/eda.tcl
grep -q -- '-rd offgrid=true' $f
sed -i 's/-rd offgrid=true/-rd offgrid=0/' $f
! grep -q -- '-rd offgrid=true' $f
