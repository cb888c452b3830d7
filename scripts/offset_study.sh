#!/bin/sh
# Zero-residue offset runs: real and ideal switches, the fourth cut's schematic and extraction, half-width dummies.
# Usage: scripts/offset_study.sh OUT CFR_DESIGN LOAD1_DESIGN; pinned to cores 2 and 3, two runs at a time.
set -e
OUT=$1
CFR=$2
LOAD1=$3
PROBE="python3 scripts/offset_probe.py"
CUT4="design/sky130/ringamp.json"
mkdir -p "$OUT"

# design variants: VG-reset and stage-1 dummies at half their switch's width
for name in cfr:$CFR load1:$LOAD1 cut4:$CUT4; do
    tag=${name%%:*}
    python3 - "${name#*:}" "$OUT/${tag}_half_dummy.json" <<'EOF'
import json, sys
design = json.load(open(sys.argv[1]))
mos = design["mos"]
mos["SVGD"]["W"] = mos["SVGN"]["W"] / 2
mos["S1D"]["W"] = mos["S1N"]["W"] / 2
design["about"] += "; offset study: SVGD and S1D at half their switch's width"
json.dump(design, open(sys.argv[2], "w"), indent=1)
EOF
done

# the fourth cut's extraction, without the AZIB to X1 wire and with half-width dummies
make netlist layout > "$OUT/make.log"
signoff extract signoff/ringamp_sky130.toml --to "$OUT/extract" > "$OUT/extract.log"
sed -E 's/^(Cw[0-9]+ azib x1) .*/* \1 removed for the offset study/' "$OUT/extract/ringamp.spice" > "$OUT/no_azib_x1.spice"
sed -E -e 's/^(X[0-9]+ vg azib vg VSS .*) w=4 /\1 w=8 /' -e 's/^(X[0-9]+ x1 shb x1 VSS .*) w=1 /\1 w=2 /' \
    "$OUT/no_azib_x1.spice" > "$OUT/no_azib_x1_half_dummy.spice"

pair() {
    taskset -c 2 $PROBE $1 > "$OUT/$2.txt" 2>&1 &
    taskset -c 3 $PROBE $3 > "$OUT/$4.txt" 2>&1
    wait
}

for corner in ff_hot ss_cold; do
    pair "$CFR $corner $OUT/cfr_${corner}_real" "cfr_${corner}_real" \
         "$CFR $corner $OUT/cfr_${corner}_ideal --ideal all" "cfr_${corner}_ideal"
    pair "$LOAD1 $corner $OUT/load1_${corner}_real" "load1_${corner}_real" \
         "$LOAD1 $corner $OUT/load1_${corner}_ideal --ideal all" "load1_${corner}_ideal"
    pair "$CUT4 $corner $OUT/cut4_${corner}_real --template netlist/sky130/ringamp.spice" "cut4_${corner}_real" \
         "$CUT4 $corner $OUT/cut4_${corner}_ideal --template netlist/sky130/ringamp.spice --ideal all" "cut4_${corner}_ideal"
    pair "$CFR $corner $OUT/cfr_${corner}_only_vg --ideal SVGN,SVGD" "cfr_${corner}_only_vg" \
         "$CFR $corner $OUT/cfr_${corner}_only_s1 --ideal S1N,S1D" "cfr_${corner}_only_s1"
    pair "$CUT4 $corner $OUT/cut4x_${corner}_real --netlist $OUT/extract/ringamp.spice" "cut4x_${corner}_real" \
         "$CUT4 $corner $OUT/cut4x_${corner}_no_azib_x1 --netlist $OUT/no_azib_x1.spice" "cut4x_${corner}_no_azib_x1"
    pair "$CUT4 $corner $OUT/cut4x_${corner}_no_azib_x1_half --netlist $OUT/no_azib_x1_half_dummy.spice" \
         "cut4x_${corner}_no_azib_x1_half" \
         "$OUT/cfr_half_dummy.json $corner $OUT/cfrhalf_${corner}_real" "cfrhalf_${corner}_real"
    pair "$OUT/load1_half_dummy.json $corner $OUT/load1half_${corner}_real" "load1half_${corner}_real" \
         "$OUT/cut4_half_dummy.json $corner $OUT/cut4half_${corner}_real --template netlist/sky130/ringamp.spice" \
         "cut4half_${corner}_real"
done
