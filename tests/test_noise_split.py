import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_split  # noqa: E402

SCRIPT = Path(noise_split.__file__)


def summary(parts, other=0.0):
    """A noise summary as the deck prints it: device totals, their components (with suffixes) and the total."""
    total = (sum(value ** 2 for value in parts.values()) + other ** 2) ** 0.5
    lines = [f"inoise_total = {total:e}", f"onoise_total = {40 * total:e}"]
    for path, value in parts.items():
        lines.append(f"inoise_total_n.{path} = {value:e}")
        # components carry suffixes; ngspice 45 prints one of them with the output total, so none is read
        lines.append(f"inoise_total_n.{path}_idid = {40 * value:e}")
        lines.append(f"onoise_total_n.{path} = {40 * value:e}")
    lines.append(f"inoise_total_rref = {other:e}")
    return lines


def test_groups_add_in_power():
    parts = noise_split.split(summary({
        "xint1.xr1c0.nr1": 3e-6, "xint1.xr1d3.nr1": 4e-6,
        "xint1.xp1.nsg13_hv_pmos": 2e-6,
        "xdac1.xt.nsg13_hv_nmos": 2e-6,
        "xvtoi.xmd.nsg13_hv_pmos": 1e-6, "xint1.xrrep3b.nr1": 0.6e-6, "xint1.xsrep3.nsg13_hv_nmos": 0.8e-6,
        "xint1.xml1.nsg13_hv_nmos": 1e-6,
        "xint2.xin_p.nsg13_hv_pmos": 6e-6,
        "xcomp.xsa_inp.nsg13_hv_nmos": 0.5e-6,
    }, other=3e-6))
    assert parts["r1"] == pytest.approx(5e-6)
    assert parts["quad"] == pytest.approx(2e-6)
    assert parts["dac1"] == pytest.approx(2e-6)
    assert parts["reference"] == pytest.approx(2 ** 0.5 * 1e-6)
    assert parts["loads"] == pytest.approx(1e-6)
    assert parts["int2"] == pytest.approx(6e-6)
    assert parts["rest"] == pytest.approx(0.5e-6)
    assert parts["other"] == pytest.approx(3e-6, rel=1e-4)


def test_larger_group_wins_in_either_order():
    first = noise_split.split(summary({"xint1.xr1c0.nr1": 3e-6, "xdac1.xt.nsg13_hv_nmos": 1e-6}))
    second = noise_split.split(summary({"xint1.xr1c0.nr1": 1e-6, "xdac1.xt.nsg13_hv_nmos": 3e-6}))
    assert first["r1"] == pytest.approx(3 * first["dac1"])
    assert second["dac1"] == pytest.approx(3 * second["r1"])


def test_missing_total_fails():
    with pytest.raises(ValueError):
        noise_split.split(["inoise_total_n.xdac1.xt.nsg13_hv_nmos = 1e-6"])


def test_devices_above_the_total_fail():
    with pytest.raises(ValueError):
        noise_split.split(["inoise_total = 1e-6", "inoise_total_n.xdac1.xt.nsg13_hv_nmos = 2e-6"])


def test_script_fails_on_missing_or_garbled_file(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    missing = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert missing.returncode != 0 and "_uvrms" not in missing.stdout
    (tmp_path / "noise_totals.txt").write_text("inoise_total = garbage\n")
    garbled = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert garbled.returncode != 0 and "_uvrms" not in garbled.stdout


def test_script_prints_every_group(tmp_path):
    (tmp_path / "noise_totals.txt").write_text("\n".join(summary({"xint1.xr1c0.nr1": 3e-6})) + "\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    out = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True, check=True).stdout
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["r1_uvrms", "quad_uvrms", "loads_uvrms", "dac1_uvrms", "reference_uvrms", "int2_uvrms",
                     "rest_uvrms", "other_uvrms", "int2_r2_uvrms", "int2_pair_uvrms", "int2_boost_uvrms",
                     "int2_loads_uvrms", "int2_resonator_uvrms", "int2_dac2_uvrms", "int2_c2_uvrms",
                     "int2_rest_uvrms"]
    assert "r1_uvrms = 3" in out


def test_int2_parts_add_to_the_int2_group():
    lines = summary({
        "xint2.xr2p_3.nr1": 3e-6, "xint2.xswn_8.nsg13_hv_pmos": 1e-6,
        "xint2.xsen_p.nsg13_hv_pmos": 2e-6,
        "xint2.xrk_n.nr1": 2e-6, "xint2.xg_p1.nsg13_hv_nmos": 1e-6,
        "xint2.xload_cmp0.nsg13_hv_nmos": 1e-6, "xint2.xrl_fixn2.nr1": 1e-6,
        "xdac2.xt.nsg13_hv_nmos": 1e-6,
        "xint2.xcm_y0.nsg13_hv_nmos": 0.5e-6,
        "xint1.xr1c0.nr1": 4e-6,
    })
    parts = noise_split.split_int2(lines)
    assert parts["int2_r2"] == pytest.approx(10 ** 0.5 * 1e-6)
    assert parts["int2_pair"] == pytest.approx(2e-6)
    assert parts["int2_boost"] == pytest.approx(5 ** 0.5 * 1e-6)
    assert parts["int2_loads"] == pytest.approx(2 ** 0.5 * 1e-6)
    assert parts["int2_dac2"] == pytest.approx(1e-6)
    assert parts["int2_rest"] == pytest.approx(0.5e-6)
    total = sum(value ** 2 for value in parts.values()) ** 0.5
    assert total == pytest.approx(noise_split.split(lines)["int2"])
