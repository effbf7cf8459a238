#!/bin/sh
# usage: schematic_png.sh SCHEMATIC PNG [WIDTH]
set -eu
schematic=$1
png=$2
width=${3:-4800}

command -v xschem >/dev/null || { echo "no xschem"; exit 1; }
command -v rsvg-convert >/dev/null || { echo "no rsvg-convert (Debian package librsvg2-bin)"; exit 1; }
[ -s "$schematic" ] || { echo "no schematic $schematic"; exit 1; }
mkdir -p "${HOME}/.xschem" "$(dirname "$png")"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# area of every instance and wire, with room for the texts on the right
set -- $(awk '
  /^C / { x1 = x2 = $3; y1 = y2 = $4 }
  /^N / { x1 = $2 < $4 ? $2 : $4; x2 = $2 < $4 ? $4 : $2; y1 = $3 < $5 ? $3 : $5; y2 = $3 < $5 ? $5 : $3 }
  /^[CN] / {
    if (!seen || x1 < left) left = x1; if (!seen || x2 > right) right = x2
    if (!seen || y1 < top) top = y1; if (!seen || y2 > bottom) bottom = y2; seen = 1
  }
  END { if (!seen) exit 1; print left - 200, top - 100, right + 250, bottom + 100 }' "$schematic")
left=$1 top=$2 right=$3 bottom=$4
height=$(( width * (bottom - top) / (right - left) ))

# xschem draws headless only to svg, in its light colours
cat > "$work/export.tcl" <<EOF
set dark_colorscheme 0
regsub -all {"} \$light_colors {} svg_colors
regsub -all {#} \$svg_colors {0x} svg_colors
xschem build_colors
xschem load [file normalize {$schematic}]
xschem print svg {$work/schematic.svg} $width $height $left $top $right $bottom
EOF
xschem -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" --command "source {$work/export.tcl}; exit" >"$work/xschem.log" 2>&1 || true
[ -s "$work/schematic.svg" ] || { cat "$work/xschem.log"; echo "xschem wrote no svg"; exit 1; }
rsvg-convert -w "$width" -b white "$work/schematic.svg" -o "$png"
echo "$png"
