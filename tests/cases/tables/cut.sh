#!/bin/sh
# Cuts the lookup fixture out of built tables: mos_tt at 27 C, a 10 um finger,
# the two shortest lengths, VSB 0 and 0.4 V, VDS 0.8 and 1.65 V, and VGS from
# 0.3 to 1.5 V in steps of 50 mV.
#   tests/cases/tables/cut.sh build/tables tests/cases/tables
set -eu
tables=${1:-build/tables}
out=${2:-tests/cases/tables}
mkdir -p "$out/mos_tt"

cut() {
    awk -F '\t' -v lengths="$2" -v saturation="$3" '
        /^#/ { print; next }
        !header { header = 1; print "# cut by tests/cases/tables/cut.sh"; print; next }
        {
            gate = saturation ? $6 : $5
            keep = $1 == 27 && index(lengths, " " $2 " ") && $3 == 10 && ($4 == 0 || $4 == 0.4)
            if (saturation) keep = keep && ($5 == 0.8 || $5 == 1.65)
            if (keep && gate + 0 >= 0.3 && gate + 0 <= 1.5 && gate ~ /\.[0-9][05]0$/) print
        }' "$1"
}

cut "$tables/mos_tt/sg13_hv_nmos.tsv" " 0.45 1 " 1 > "$out/mos_tt/sg13_hv_nmos.tsv"
cut "$tables/mos_tt/sg13_hv_nmos_triode.tsv" " 0.45 1 " 0 > "$out/mos_tt/sg13_hv_nmos_triode.tsv"
cut "$tables/mos_tt/sg13_hv_pmos.tsv" " 0.4 1 " 1 > "$out/mos_tt/sg13_hv_pmos.tsv"
cut "$tables/mos_tt/sg13_hv_pmos_triode.tsv" " 0.4 1 " 0 > "$out/mos_tt/sg13_hv_pmos_triode.tsv"
