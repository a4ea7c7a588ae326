import os
import re
import sys

DRAWN_UM2 = {"cfa_tia": 1.2041e5}
CELLS = ("bias_mirror", "cfa_tia", "le_comparator", "peak_stretcher", "adc_follower")
KINDS = {"sg13_hv_nmos": "mos", "sg13_hv_pmos": "mos", "rppd": "rppd", "cap_cmim": "cap_cmim"}

# Capacitor arrays pack at about their plate area plus spacing, unlike the
# transistor rows and trunk channel that set the drawn amplifier's density.
PACKED_CAP_FACTOR = 1.3
SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}


def microns(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([unm]?)", text.lower())
    if not match:
        raise ValueError(f"'{text}' is not a length")
    return float(match.group(1)) * SCALE[match.group(2)]


def device_areas(path):
    """Drawn W x L of every MOS, rppd and cap_cmim in a cell file, in um^2, by kind."""
    sums = {"mos": 0.0, "rppd": 0.0, "cap_cmim": 0.0}
    with open(path) as handle:
        for line in handle:
            words = line.split(";")[0].split()
            if not words or not words[0].lower().startswith("x"):
                continue
            kind = next((KINDS[word] for word in words if word in KINDS), None)
            if kind is None:
                continue
            values = dict(word.split("=", 1) for word in words if "=" in word)
            sums[kind] += microns(values["w"]) * microns(values["l"])
    return sums


def main():
    table = {cell: device_areas(os.path.join("cells", f"{cell}.spice")) for cell in CELLS}
    overhead = DRAWN_UM2["cfa_tia"] / sum(table["cfa_tia"].values())

    print(f"{'cell':16} {'mos':>9} {'rppd':>9} {'cap_cmim':>9} {'devices':>9} {'uniform':>9} {'packed':>9}")
    totals = [0.0, 0.0]
    for cell, sums in table.items():
        devices = sum(sums.values())
        uniform = devices * overhead
        packed = (sums["mos"] + sums["rppd"]) * overhead + sums["cap_cmim"] * PACKED_CAP_FACTOR
        if cell in DRAWN_UM2:
            uniform = packed = DRAWN_UM2[cell]
        totals[0] += uniform
        totals[1] += packed
        source = "drawn" if cell in DRAWN_UM2 else "estimate"
        print(f"{cell:16} {sums['mos']:9.0f} {sums['rppd']:9.0f} {sums['cap_cmim']:9.0f} "
              f"{devices:9.0f} {uniform:9.0f} {packed:9.0f} {source}")
    print(f"overhead factor = {overhead:.2f} (drawn cfa_tia over its device sum)")
    print(f"packed cap_cmim factor = {PACKED_CAP_FACTOR:.2f}")
    print(f"channel area, uniform = {totals[0]:.0f} um^2, packed = {totals[1]:.0f} um^2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
