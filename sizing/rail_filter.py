import math

# KIT FIGURES
SHEET_OHM = 325.0          # res_high_po body, ohm per square
HEAD_OHM_UM = 345.8        # res_high_po contact heads, ohm um, as the model lumps them
OXIDE_F_PER_UM2 = 8.3e-15  # nfet_01v8 gate, 4.15 nm of oxide

# Operating points of one 10 um finger at L 0.15 with full gate drive: current at a 13 mV
# drop when on, and leakage with the gate at vdd and 1.89 V across it at ff, 100 C
SWITCH_ON_UA_PER_UM = {"ss": 2.90, "ff": 3.65}  # pfet_01v8_hvt
SWITCH_OFF_NA_PER_UM = {"pfet_01v8": 62.8, "pfet_01v8_hvt": 0.0164}

# TARGETS
corner_hz = 32e6
resistance = 100.0
strips = 4                 # res_high_po_5p73 in parallel
width_um = 5.73
capacitors = 4             # nfet_01v8, W 300 L 5 each
switch_width_um = 360
rail_ma = {"ss": 0.94, "ff": 1.45}  # TIA pair at ss, 0 C, 1.71 V and ff, 100 C, 1.89 V

each = resistance * strips
heads = HEAD_OHM_UM / (width_um + 0.156)
length_um = (each - heads) / SHEET_OHM * width_um - 0.247
capacitance = 1 / (2 * math.pi * resistance * corner_hz)
gate_area = capacitance / OXIDE_F_PER_UM2

print("rail_filter: power-down switch, series resistor and MOS capacitor")
print(f"resistor   {strips} x res_high_po_5p73, l = {length_um:.2f} um each, {each:.0f} ohm each, {resistance:.0f} ohm in all")
print(f"capacitor  {capacitance * 1e12:.1f} pF, {gate_area:.0f} um^2 of gate: {capacitors} x W 300 L 5 "
      f"= {capacitors * 1500} um^2")

for process, current in rail_ma.items():
    drop_mv = 13 * current * 1e3 / (switch_width_um * SWITCH_ON_UA_PER_UM[process])
    print(f"switch     pfet_01v8_hvt W {switch_width_um} L 0.15, {drop_mv:.1f} mV at {current} mA ({process})")
for device, leak in SWITCH_OFF_NA_PER_UM.items():
    print(f"           {device} off at ff, 100 C, 1.89 V: {leak * switch_width_um / 1e3:.3g} uA")
