#!/bin/sh
# Low cutoff with every MIM at its low corner while the resistors stay high.
set -eu

# MIM AT ITS LOW CORNER
# signoff sets resistors and capacitors to one corner, so the header's capacitor parameters
# are swapped for the kit's low set while the resistors keep the corner's. Extraction renames
# the drawn MIM units, so no list of instances could be kept in step with the layout.
header="$SIGNOFF_DIR/header_cap_low.spice"
sed -e 's/parameters_cap_[a-z]*\.spice/parameters_cap_low.spice/' \
    -e 's#rescap/res_\(high\|low\)__cap_[a-z]*#rescap/res_\1__cap_low#' "$SIGNOFF_HEADER" > "$header"
grep -q 'parameters_cap_low\.spice' "$header" || { echo "ac_cap_low: no capacitor parameters in the header" >&2; exit 1; }

# DECK
# The ac bench itself runs on the swapped header, so both cutoffs are measured alike. Links
# to the project's folders keep its relative includes and put its waveform in the run folder.
ln -sfn "$PWD/benches" "$SIGNOFF_DIR/benches"
ln -sfn "$PWD/cells" "$SIGNOFF_DIR/cells"
deck="$SIGNOFF_DIR/run.sp"
{
  echo "* Alfrin ac bench with every MIM capacitor at its low corner"
  echo ".include $header"
  echo ".include $SIGNOFF_NETLIST"
  tail -n +2 benches/ac.sp
} > "$deck"

# RUN
cd "$SIGNOFF_DIR"
ngspice -b run.sp > ngspice.log 2>&1 || { tail -20 ngspice.log >&2; exit 1; }
if grep -qi '^error' ngspice.log; then grep -i '^error' ngspice.log >&2; exit 1; fi
grep -E '^(zt_dbohm|bw_mhz|fl_khz|peaking_db) = ' ngspice.log > figures.txt || true
[ "$(wc -l < figures.txt)" -eq 4 ] || { echo "ac_cap_low: figures missing from the run" >&2; exit 1; }
cat figures.txt
