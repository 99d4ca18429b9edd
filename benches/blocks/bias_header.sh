#!/bin/sh
# ------------------------------------------------------------------------------
# bias_header.sh    model header with swapped passive corners
# ------------------------------------------------------------------------------
# usage: bias_header.sh LIBFILE SECTION nom|high|low > header.spice
set -eu

lib=$1
section=$2
passive=$3
libdir=$(cd "$(dirname "$lib")" && pwd)

case $passive in
  nom|high|low) ;;
  *) echo "bias_header.sh: passive corner must be nom, high or low" >&2; exit 1 ;;
esac
grep -q "^\.lib $section\$" "$lib" || { echo "bias_header.sh: no section $section in $lib" >&2; exit 1; }

# The kit pairs every transistor section with typical passives, so the
# resistor and capacitor files are swapped here and the paths made absolute.
if [ "$passive" = nom ]; then
  rescap=res_typical__cap_typical
else
  rescap=res_${passive}__cap_${passive}
fi

echo "* $section transistors, $passive passives, from $lib"
awk -v section="$section" -v dir="$libdir" -v passive="$passive" -v rescap="$rescap" '
  $1 == ".lib"  && $2 == section { inside = 1; next }
  $1 == ".endl" && inside        { exit }
  inside {
    if ($1 == ".include") {
      file = $2
      if (passive != "nom") {
        sub("parameters_res_nom", "parameters_res_" passive, file)
        sub("parameters_cap_nom", "parameters_cap_" passive, file)
        sub("res_typical__cap_typical", rescap, file)
      }
      print ".include " dir "/" file
    } else {
      print
    }
  }
' "$lib"
