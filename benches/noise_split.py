"""Input-referred noise by contributor, from the integrated .noise totals that the noise deck prints."""
import os
import re
import sys

# contributor groups, by the device path inside the deck
GROUPS = (
    ("r1", re.compile(r"^xint1\.xr1[cd]\d+\.")),
    ("loads", re.compile(r"^xint1\.(xml\d|xrl\d)\.")),
    ("dac1", re.compile(r"^xdac1\.")),
    ("reference", re.compile(r"^(xvtoi|xbias|xint1\.xrrep\d+)\.")),
)
DEVICE_TOTAL = re.compile(r"^onoise_total_n\.(\S+\.(?:nr1|nsg13_hv_nmos|nsg13_hv_pmos))\s*=\s*(\S+)$")
TOTALS = re.compile(r"^(onoise_total|inoise_total)\s*=\s*(\S+)$")


def split(lines):
    """Input-referred rms of each group and of the rest, in the unit of inoise_total."""
    totals, parts = {}, {name: 0.0 for name, _ in GROUPS}
    parts["rest"] = 0.0
    for line in lines:
        line = line.strip()
        match = TOTALS.match(line)
        if match:
            totals[match.group(1)] = float(match.group(2))
            continue
        match = DEVICE_TOTAL.match(line)
        if not match:
            continue
        path, value = match.group(1), float(match.group(2))
        group = next((name for name, pattern in GROUPS if pattern.match(path)), "rest")
        parts[group] += value ** 2
    if set(totals) != {"onoise_total", "inoise_total"} or totals["onoise_total"] <= 0:
        raise ValueError("no onoise_total and inoise_total in the noise summary")
    scale = totals["inoise_total"] / totals["onoise_total"]
    return {name: scale * power ** 0.5 for name, power in parts.items()}


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_totals.txt")
    with open(path) as summary:
        parts = split(summary)
    for name, value in parts.items():
        print(f"{name}_uvrms = {value * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"noise_split: {error}")
