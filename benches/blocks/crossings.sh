#!/bin/sh
# ------------------------------------------------------------------------------
# crossings.sh    reruns a signoff deck at one corner crossing
# ------------------------------------------------------------------------------
# usage: crossings.sh RUNDIR SECTION nom|high|low TEMP VDD OUTDIR
# RUNDIR is the folder of a finished 'signoff sim ... --corner tt' run. Its
# deck is copied with the model header, temperature and supply replaced.
set -eu

run=$1
section=$2
passive=$3
temp=$4
vdd=$5
out=$6
here=$(cd "$(dirname "$0")" && pwd)
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice

[ -f "$run/run.sp" ] || { echo "crossings.sh: no deck in $run" >&2; exit 1; }
mkdir -p "$out"
cp -P "$run"/cells.spice "$run"/cosim* "$out"/ 2>/dev/null || true
cp "$run"/cells.spice "$out"/

# Header lines run up to the seed option; everything after is the bench.
{
  echo "* crossing $section $passive passives, $temp C, $vdd V"
  "$here/bias_header.sh" "$lib" "$section" "$passive"
  sed -n '/^\.option seed=/,$p' "$run/run.sp" \
    | sed -e "s/^\.temp .*/.temp $temp/" -e "s/^\.param vdd=.*/.param vdd=$vdd/"
} > "$out/run.sp"

cd "$out"
ngspice -b run.sp > run.log 2>&1 || { tail -5 run.log; echo "crossings.sh: ngspice failed in $out" >&2; exit 1; }
# A gmin stepping that fails before another method converges is only a note.
if grep -E '^Error|failed' run.log | grep -v 'gmin stepping failed$'; then
  echo "crossings.sh: a measure failed in $out" >&2
  exit 1
fi
