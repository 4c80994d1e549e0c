import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import run_cases  # noqa: E402

VDDD = 1.2


def trim_lines():
    """The code parameter and the trim sources of the whole-loop bench, as the bench has them."""
    lines = (ROOT / "benches" / "mod_loop.inc").read_text().splitlines()
    keep = [line for line in lines if re.match(r"(\.param code=|[VR]t[0-3] )", line)]
    assert len(keep) == 9
    return keep


def pin_levels(code):
    # signoff puts a --at parameter after the deck's own lines, so the override goes last here too
    deck = ["* trim code sources", f".param vddd={VDDD}", *trim_lines()]
    deck += [f"Rl{bit} t{bit} 0 1G" for bit in range(4)]
    if code is not None:
        deck.append(f".param code={code}")
    deck += [".control", "op", *[f"print v(t{bit})" for bit in range(4)], ".endc", ".end"]
    result = subprocess.run(["ngspice", "-b"], input="\n".join(deck) + "\n", capture_output=True, text=True,
                            check=True)
    levels = dict(re.findall(r"^v\(t([0-3])\) = (\S+)", result.stdout, re.M))
    return [float(levels[str(bit)]) for bit in range(4)]


@pytest.mark.parametrize("code", [None, 0, 5, 8, 10, 15])
def test_code_sets_the_four_pins(code):
    expected = 8 if code is None else code
    bits = [(expected >> bit) & 1 for bit in range(4)]
    assert pin_levels(code) == pytest.approx([VDDD * b for b in bits], abs=1e-3)


def test_row_line_is_read():
    line = "row density, met on the schematic: 0.6325 (at least 0.61, at most 0.64) at ss_cold code=0.0"
    row = run_cases.ROW_LINE.match(line).groupdict()
    assert row["row"] == "density"
    assert row["value"] == "0.6325"
    assert row["unit"] is None
    assert row["where"] == "ss_cold code=0.0"


def test_row_line_with_unit():
    line = "row iq, met on the schematic: 131.208 uA (at least 102, at most 138) at ff_hot_3v0"
    row = run_cases.ROW_LINE.match(line).groupdict()
    assert (row["value"], row["unit"], row["limit"]) == ("131.208", "uA", "at least 102, at most 138")


def test_row_without_a_figure_keeps_its_reason(tmp_path):
    log = tmp_path / "case.log"
    log.write_text("row density, not measured: 1 of 1 runs gave no value: at ss_cold code=15.0, ngspice: "
                   "doAnalyses: TRAN:  Timestep too small\n")
    (row,) = run_cases.read_rows(log)
    assert row["value"] == "-"
    assert row["status"].startswith("not measured: 1 of 1 runs gave no value")
