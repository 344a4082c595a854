#!/usr/bin/env bash
# tools/setup.sh -- installs what DANIS uses, where it is missing, and fails on what cannot be installed.
# Run by `make`, `make test` and .ci/run; quiet and quick when all is there.
#
# Debian packages: make, Tcl 8.6 with tcltest, rsync (the lock copy), gnuplot (the plots of the docs),
# and the EDA tools where the machine has none of its own (magic, netgen-lvs, ngspice, klayout).
# The sky130A kit under PDK_ROOT and the sign-off command `signoff` come with the machine and cannot
# be installed from a registry.
set -euo pipefail

missing=()
need() { # $1: command, $2: Debian package
  command -v "$1" >/dev/null 2>&1 || missing+=("$2")
}
need make make
need tclsh tcl8.6
need rsync rsync
need gnuplot gnuplot-nox
need magic magic
need netgen netgen-lvs
need ngspice ngspice
need klayout klayout
if [ "${#missing[@]}" -gt 0 ]; then
  echo "setup: installing ${missing[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}" >/dev/null
fi
if ! echo 'package require tcltest 2.5' | tclsh >/dev/null 2>&1; then
  echo "setup: tcltest 2.5 not found in tclsh" >&2
  exit 1
fi

failed=0
for tool in tclsh gnuplot magic netgen ngspice klayout signoff; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: $tool is not on PATH" >&2
    failed=1
  fi
done
pdk_root=${PDK_ROOT:-/opt/pdk}
for path in sky130A/libs.tech/magic/sky130A.magicrc sky130A/libs.tech/combined/sky130.lib.spice; do
  if [ ! -r "$pdk_root/$path" ]; then
    echo "setup: the kit file $pdk_root/$path is missing (PDK_ROOT=$pdk_root)" >&2
    failed=1
  fi
done
exit $failed
