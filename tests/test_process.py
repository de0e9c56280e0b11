"""Kit facts tests."""

import json
import math
import os
import shutil
from pathlib import Path

import pytest

from topkern.process import (
    MISMATCH_LIB,
    TECH_JSON,
    KitError,
    load_kit,
    sigma_beta_pct,
    sigma_vt_mv,
)

KIT_NAME = "ihp-sg13g2"


def report(message):
    print(f"[process] {message}", flush=True)


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0] == ".param":
            params[words[1]] = float(words[2])
    return params


@pytest.fixture
def kit():
    return load_kit()


@pytest.fixture
def fake_root(kit, tmp_path):
    # Copy the two kit files into a throwaway tree
    for relative in (MISMATCH_LIB, TECH_JSON):
        target = tmp_path / KIT_NAME / relative
        target.parent.mkdir(parents=True)
        shutil.copy(kit.root / relative, target)
    return tmp_path


def test_pelgrom_matches_file(kit):
    params = read_params(kit.models / "sg13g2_moslv_mismatch.lib")
    for device, prefix in (("sg13_lv_nmos", "sg13g2_lv_nmos"), ("sg13_lv_pmos", "sg13g2_lv_pmos")):
        pelgrom = kit.pelgrom[device]
        report(f"{device}: {pelgrom}")
        assert pelgrom.avt_mv_um == pytest.approx(params[f"{prefix}_delvto_mm"] * 1000)
        assert pelgrom.abeta_pct_um == pytest.approx(params[f"{prefix}_factuo_mm"] * 100)
        assert pelgrom.dw_nm == pytest.approx(params[f"{prefix}_dw_mm"] * 1e9)
        assert pelgrom.dl_nm == pytest.approx(params[f"{prefix}_dl_mm"] * 1e9)

    # Check the published values
    assert kit.pelgrom["sg13_lv_nmos"].avt_mv_um == pytest.approx(3.9)
    assert kit.pelgrom["sg13_lv_nmos"].abeta_pct_um == pytest.approx(0.5)
    assert kit.pelgrom["sg13_lv_pmos"].avt_mv_um == pytest.approx(2.2)
    assert kit.pelgrom["sg13_lv_pmos"].abeta_pct_um == pytest.approx(0.33)


def test_paths(kit):
    report(f"kit root {kit.root}")
    assert kit.root == Path(os.environ["PDK_ROOT"]).resolve() / KIT_NAME
    assert kit.models.is_dir()
    assert kit.spiceinit.is_file()
    assert kit.klayout_path.is_dir()


def test_rules_match_json(kit):
    params = json.loads((kit.root / TECH_JSON).read_text())["techParams"]
    report(f"{len(kit.rules)} numeric rules")
    assert kit.rules["Cnt_a"] == params["Cnt_a"] == 0.16
    assert kit.rules["M1_b"] == params["M1_b"] == 0.18
    assert "techName" not in kit.rules


def test_sigma_by_hand(kit):
    report("sigma at W = L = 10 um")
    assert sigma_vt_mv(kit, "sg13_lv_nmos", 10, 10) == pytest.approx(0.39, rel=1e-6)
    assert sigma_beta_pct(kit, "sg13_lv_nmos", 10, 10) == pytest.approx(0.05, rel=1e-6)
    assert sigma_vt_mv(kit, "sg13_lv_pmos", 4, 1) == pytest.approx(2.2 / math.sqrt(4), rel=1e-6)

    with pytest.raises(ValueError):
        sigma_vt_mv(kit, "sg13_lv_nmos", 0, 1)


def test_wrong_kit():
    report("kit nokit")
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_missing_pdk_root(monkeypatch):
    report("PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit()


def test_garbled_mismatch(fake_root):
    report("garbled delvto")
    path = fake_root / KIT_NAME / MISMATCH_LIB
    text = path.read_text().replace("= 0.0039", "= garbled")
    path.write_text(text)
    with pytest.raises(KitError, match="sg13g2_lv_nmos_delvto_mm") as error:
        load_kit(KIT_NAME, fake_root)
    assert str(path.resolve()) in str(error.value)


def test_missing_parameter(fake_root):
    report("missing factuo")
    path = fake_root / KIT_NAME / MISMATCH_LIB
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if "pmos_factuo_mm" not in line))
    with pytest.raises(KitError, match="sg13g2_lv_pmos_factuo_mm"):
        load_kit(KIT_NAME, fake_root)


def test_missing_mismatch_file(fake_root):
    report("mismatch library removed")
    (fake_root / KIT_NAME / MISMATCH_LIB).unlink()
    with pytest.raises(KitError, match="sg13g2_moslv_mismatch.lib"):
        load_kit(KIT_NAME, fake_root)


def test_garbled_json(fake_root):
    report("garbled tech json")
    (fake_root / KIT_NAME / TECH_JSON).write_text("{ not json")
    with pytest.raises(KitError, match="sg13g2_tech.json"):
        load_kit(KIT_NAME, fake_root)


def test_fake_copy_loads(fake_root, kit):
    report("intact copy")
    assert load_kit(KIT_NAME, fake_root).pelgrom == kit.pelgrom
