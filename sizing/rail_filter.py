import math

# KIT FIGURES
SHEET_OHM = 325.0          # res_high_po body, ohm per square
HEAD_OHM_UM = 345.8        # res_high_po contact heads, ohm um, as the model lumps them
OXIDE_F_PER_UM2 = 8.3e-15  # nfet_01v8 gate, 4.15 nm of oxide

# TARGETS
corner_hz = 32e6
resistance = 100.0
strips = 4                 # res_high_po_5p73 in parallel
width_um = 5.73
capacitors = 4             # nfet_01v8, W 300 L 5 each

each = resistance * strips
heads = HEAD_OHM_UM / (width_um + 0.156)
length_um = (each - heads) / SHEET_OHM * width_um - 0.247
capacitance = 1 / (2 * math.pi * resistance * corner_hz)
gate_area = capacitance / OXIDE_F_PER_UM2

print("rail_filter: series resistor and MOS capacitor")
print(f"resistor   {strips} x res_high_po_5p73, l = {length_um:.2f} um each, {each:.0f} ohm each, {resistance:.0f} ohm in all")
print(f"capacitor  {capacitance * 1e12:.1f} pF, {gate_area:.0f} um^2 of gate: {capacitors} x W 300 L 5 "
      f"= {capacitors * 1500} um^2")
