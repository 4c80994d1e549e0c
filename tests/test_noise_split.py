import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_split  # noqa: E402

SCRIPT = Path(noise_split.__file__)


def summary(parts, inoise=2e-5, onoise=4e-4):
    lines = [f"inoise_total = {inoise:e}", f"onoise_total = {onoise:e}"]
    for path, value in parts.items():
        lines.append(f"onoise_total_n.{path} = {value:e}")
        lines.append(f"onoise_total_n.{path}_flicker = {10 * value:e}")
    return lines


def test_groups_add_in_power_and_scale_to_the_input():
    parts = noise_split.split(summary({
        "xint1.xr1c0.nr1": 3e-4, "xint1.xr1d3.nr1": 4e-4,
        "xdac1.xt.nsg13_hv_nmos": 2e-4,
        "xvtoi.xmd.nsg13_hv_pmos": 1e-4,
        "xint1.xml1.nsg13_hv_nmos": 1e-4,
        "xint2.xin_p.nsg13_hv_pmos": 6e-4,
    }))
    scale = 2e-5 / 4e-4
    assert parts["r1"] == pytest.approx(scale * 5e-4)
    assert parts["dac1"] == pytest.approx(scale * 2e-4)
    assert parts["reference"] == pytest.approx(scale * 1e-4)
    assert parts["loads"] == pytest.approx(scale * 1e-4)
    assert parts["rest"] == pytest.approx(scale * 6e-4)


def test_larger_group_wins_in_either_order():
    first = noise_split.split(summary({"xint1.xr1c0.nr1": 3e-4, "xdac1.xt.nsg13_hv_nmos": 1e-4}))
    second = noise_split.split(summary({"xint1.xr1c0.nr1": 1e-4, "xdac1.xt.nsg13_hv_nmos": 3e-4}))
    assert first["r1"] > first["dac1"]
    assert second["dac1"] > second["r1"]


def test_missing_totals_fail():
    with pytest.raises(ValueError):
        noise_split.split(["onoise_total_n.xdac1.xt.nsg13_hv_nmos = 1e-4"])


def test_script_fails_on_missing_or_garbled_file(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    missing = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert missing.returncode != 0 and "_uvrms" not in missing.stdout
    (tmp_path / "noise_totals.txt").write_text("inoise_total = garbage\n")
    garbled = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert garbled.returncode != 0 and "_uvrms" not in garbled.stdout
