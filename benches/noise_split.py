"""Input-referred noise by contributor, from the per-device input-referred totals of the noise deck."""
import os
import re
import sys

# contributor groups, by the device path inside the deck
GROUPS = (
    ("r1", re.compile(r"^xint1\.xr1[cd]\d+\.")),
    ("quad", re.compile(r"^xint1\.xp[1-4]\.")),
    ("loads", re.compile(r"^xint1\.(xml\d|xrl\d)\.")),
    ("dac1", re.compile(r"^xdac1\.")),
    ("reference", re.compile(r"^(xvtoi|xbias)\.|^xint1\.(xrrep\d+[a-d]|xsrep\d+)\.")),
    ("int2", re.compile(r"^(xint2|xdac2|xc2)\.")),
)
# the int2 group by device function, printed beside the groups above
INT2_PARTS = (
    ("int2_r2", re.compile(r"^xint2\.(xr2[pn]_\d+|xsw[pn]_\d+)\.")),
    ("int2_pair", re.compile(r"^xint2\.(xsen|xin)_[pn]\.")),
    ("int2_boost", re.compile(r"^xint2\.(xk|xrk|xg|xrg|xgl|xrgl)_[pn]\d*\.")),
    ("int2_loads", re.compile(r"^xint2\.(xload|xrl)_")),
    ("int2_resonator", re.compile(r"^xint2\.(xres|xrr)_")),
    ("int2_dac2", re.compile(r"^xdac2\.")),
    ("int2_c2", re.compile(r"^xc2\.")),
)

# a device's own total; its components carry a suffix after the model name
DEVICE_TOTAL = re.compile(r"^inoise_total_n\.(\S+)\.(?:nr1|nsg13_hv_nmos|nsg13_hv_pmos)\s*=\s*(\S+)$")
TOTAL = re.compile(r"^inoise_total\s*=\s*(\S+)$")


def split(lines):
    """Input-referred rms of each group, of the devices in no group ('rest'), and of what is not a kit device
    ('other': the bench's plain resistors), in the unit of inoise_total. The groups add in power to the total."""
    total, parts = None, {name: 0.0 for name, _ in GROUPS}
    parts["rest"] = 0.0
    for line in lines:
        line = line.strip()
        match = TOTAL.match(line)
        if match:
            total = float(match.group(1))
            continue
        match = DEVICE_TOTAL.match(line)
        if not match:
            continue
        path, value = match.group(1) + ".", float(match.group(2))
        group = next((name for name, pattern in GROUPS if pattern.match(path)), "rest")
        parts[group] += value ** 2
    if total is None or total <= 0:
        raise ValueError("no inoise_total in the noise summary")
    devices = sum(parts.values())
    if devices <= 0:
        raise ValueError("no per-device input-referred totals in the noise summary")
    if devices > total ** 2 * (1 + 1e-6):
        raise ValueError("the device totals add to more than inoise_total")
    result = {name: power ** 0.5 for name, power in parts.items()}
    result["other"] = (total ** 2 - devices) ** 0.5 if total ** 2 > devices else 0.0
    return result


def split_int2(lines):
    """Input-referred rms of the int2 group's parts; what fits none of them (bias lines, CMFB2, tail) is 'int2_rest'."""
    parts = {name: 0.0 for name, _ in INT2_PARTS}
    parts["int2_rest"] = 0.0
    for line in lines:
        match = DEVICE_TOTAL.match(line.strip())
        if not match:
            continue
        path, value = match.group(1) + ".", float(match.group(2))
        if not GROUPS[-1][1].match(path):
            continue
        name = next((name for name, pattern in INT2_PARTS if pattern.match(path)), "int2_rest")
        parts[name] += value ** 2
    return {name: power ** 0.5 for name, power in parts.items()}


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_totals.txt")
    with open(path) as summary:
        lines = summary.readlines()
    parts = split(lines)
    parts.update(split_int2(lines))
    for name, value in parts.items():
        print(f"{name}_uvrms = {value * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"noise_split: {error}")
