"""Device sizes of the current sensor as drawn."""

# Sizes are in um. A "finger" count is the number of separate gates of
# width w that the layout draws and the schematic repeats as instances.

# Power switch array: pfet_01v8 units of two fingers
SWITCH = {
    "model": "pfet_01v8",
    "w": 4.0,
    "l": 0.15,
    "fingers_per_unit": 2,
    "rows": 13,
    "columns": 77,
    "sense_row": 6,        # zero-based, the centre row
    "sense_column": 38,    # zero-based, the centre column
}
SWITCH_UNITS = SWITCH["rows"] * SWITCH["columns"] - 1   # MP1 units, 1000
SENSE_RATIO = SWITCH_UNITS                              # K

# Matched pair M1A (source at B) and M1B (source at the pedestal resistor)
PAIR = {"model": "pfet_01v8_lvt", "w": 10.0, "l": 1.2, "fingers": 96}

# Branch sinks M3 and their cascodes M2, the reference and the load bias
SINK = {"model": "nfet_01v8_lvt", "w": 16.0, "l": 16.0, "fingers": 2}
CASCODE = {"model": "nfet_01v8_lvt", "w": 10.0, "l": 0.5, "fingers": 1}

# Output stage: PMOS load mirror, inverting NMOS and the output device M6
LOAD = {"model": "pfet_01v8_lvt", "w": 8.0, "l": 0.5, "fingers": 4}
INVERTER = {"model": "nfet_01v8_lvt", "w": 6.0, "l": 2.0, "fingers": 1}
OUTPUT = {"model": "pfet_01v8_lvt", "w": 20.0, "l": 0.5, "fingers": 2}

# Miller compensation from g6 to c: MIM capacitor (top plate on the
# resistor side) in series with a res_xhigh_po nulling resistor
COMP_CAP = {"model": "cap_mim_m3_1", "w": 15.8, "l": 15.8}
COMP_RES = {"w": 0.35, "l": 2.9, "strips": 1, "parallel": 1}

# res_xhigh_po resistors: strip width, strip length, strips in series,
# strips in parallel
PEDESTAL_RES = {"w": 5.73, "l": 13.8, "strips": 1, "parallel": 2}
CASCODE_RES = {"w": 0.35, "l": 3.4, "strips": 1, "parallel": 1}
SENSE_RES = {"w": 5.73, "l": 9.1, "strips": 1, "parallel": 1}
LADDER = {"w": 5.73, "l": 0.51, "units": 77, "base": 46, "reset_code": 16}

# Tap of the output at the reset code, counted in units from vss
RESET_TAP = LADDER["base"] + LADDER["reset_code"]
