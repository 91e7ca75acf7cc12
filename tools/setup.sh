#!/usr/bin/env bash
# Set-up for a fresh machine: install the Debian packages the project uses,
# then check the EDA tools and the PDK, naming whatever is missing.
set -u
need_pkgs=()
[ -f /usr/share/tcltk/tcllib*/pkgIndex.tcl ] 2>/dev/null || ls /usr/share/tcltk/tcllib*/pkgIndex.tcl >/dev/null 2>&1 || need_pkgs+=(tcllib)
command -v gnuplot >/dev/null 2>&1 || need_pkgs+=(gnuplot-nox)
if [ ${#need_pkgs[@]} -gt 0 ]; then
  echo "setup: installing ${need_pkgs[*]} from Debian"
  SUDO=""; [ "$(id -u)" -ne 0 ] && SUDO=sudo
  ($SUDO apt-get update -qq && $SUDO apt-get install -y -qq "${need_pkgs[@]}") >/tmp/ivdl-apt.log 2>&1 \
    || { echo "setup: apt-get install ${need_pkgs[*]} failed (see /tmp/ivdl-apt.log)"; exit 1; }
fi
missing=()
for t in tclsh magic netgen klayout ngspice iverilog yosys xschem gnuplot timeout; do
  command -v "$t" >/dev/null 2>&1 || missing+=("$t")
done
pdk="${PDK_ROOT:-/opt/pdk}/sky130A"
for f in libs.tech/combined/sky130.lib.spice libs.tech/magic/sky130A.magicrc \
         libs.tech/klayout/drc/sky130A_mr.drc libs.tech/netgen/sky130A_setup.tcl; do
  [ -f "$pdk/$f" ] || missing+=("$pdk/$f")
done
echo 'package require cmdline; package require math::statistics' | tclsh >/dev/null 2>&1 || missing+=("tcllib (Tcl packages cmdline, math::statistics)")
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: missing: ${missing[*]}"
  echo "setup: the EDA tools and sky130A come with this kind of machine; set PDK_ROOT if the kit lies elsewhere."
  exit 1
fi
echo "setup: tools and sky130A found ($pdk)"
