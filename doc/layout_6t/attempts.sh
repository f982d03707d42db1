#!/bin/bash
# Signs off and measures the three attempts of doc/layout_6t.md; run from the checkout after make setup
set -euo pipefail
PYTHON=${PYTHON:-.venv/bin/python}
OUT=build/attempts

$PYTHON doc/layout_6t/attempts.py
$PYTHON -m quire cell 6t --pd-w 0.84 --pg-l 0.15 --name cell6t --out $OUT/first
$PYTHON -m quire cell 6t --name cell6t --out $OUT/third

for attempt in 1 2 3; do
    folder=$OUT/attempt$attempt
    schematic=$OUT/first/cell6t.spice
    [ $attempt = 3 ] && schematic=$OUT/third/cell6t.spice
    cat > $folder/signoff.toml <<END
include = "signoff/quire.limits.toml"
[library]
layout = "$folder/{cell}.gds"
schematic = "$schematic"
[[cell]]
name = "cell6t"
ports = "BL BLB WL VDD VSS"
END

    # signoff extract writes build/extracted/cell6t.spice, so each attempt's copy is kept
    signoff run $folder/signoff.toml --only drc,lvs | tee $folder/signoff.log
    signoff extract $folder/signoff.toml cell6t | tee -a $folder/signoff.log
    cp build/extracted/cell6t.spice $folder/extracted.spice
    $PYTHON -m quire snm cell6t --corners tt,ss,ff,sf,fs --vdd 1.62,1.8 --netlist $folder/extracted.spice | tee $folder/snm.log
    $PYTHON -m quire snm cell6t --balance --netlist $folder/extracted.spice | tee $folder/balance.log
done
