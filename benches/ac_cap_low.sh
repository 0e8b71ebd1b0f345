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
deck="$SIGNOFF_DIR/run.sp"
cat > "$deck" <<DECK
* Alfrin low cutoff with every MIM capacitor at its low corner
.include $header
.include $SIGNOFF_NETLIST
.include $PWD/benches/fixture.sp
Vdd vdd 0 {vdd}
Ilight vpd pd dc 10u ac 1

.control
set num_threads=1
let c_dummy = @c.xrx.xcdum.c1[capacitance] * 1e15
echo "c_dummy_ff = \$&c_dummy"
op
ac dec 40 1k 3G
let zt = db(v(outp) - v(outn))
meas ac zt_dbohm find zt at=10e6
let edge = zt_dbohm - 3
meas ac fl_hz when zt=edge rise=1
let fl_khz = fl_hz / 1e3
echo "fl_khz = \$&fl_khz"
.endc
.end
DECK

# RUN
ngspice -b "$deck" > "$SIGNOFF_DIR/ngspice.log" 2>&1 || { tail -20 "$SIGNOFF_DIR/ngspice.log" >&2; exit 1; }
if grep -qi '^error' "$SIGNOFF_DIR/ngspice.log"; then grep -i '^error' "$SIGNOFF_DIR/ngspice.log" >&2; exit 1; fi
grep -E '^(c_dummy_ff|fl_khz) = ' "$SIGNOFF_DIR/ngspice.log" > "$SIGNOFF_DIR/figures.txt" || true
[ "$(wc -l < "$SIGNOFF_DIR/figures.txt")" -eq 2 ] || { echo "ac_cap_low: figures missing from the run" >&2; exit 1; }
cat "$SIGNOFF_DIR/figures.txt"
