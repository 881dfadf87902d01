"""Device roles of the stability bench (benches/stability.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stability  # noqa: E402

SCHEMATIC = """* op amp
.subckt opamp INP INN OUT VDDA VSS NB PB NC PC TRIML TRIMR
XMPO OUT TRIML VDDA VDDA sg13_hv_pmos w=80u l=0.5u ng=8
XMNO OUT NG VSS VSS sg13_hv_nmos w=80u l=1u ng=8
XMZP TRIML VBP ZP VDDA sg13_hv_pmos
+ w=24u l=1u ng=3
XMZN NG VBN ZN VSS sg13_hv_nmos w=20u l=2u ng=2
XMA TRIML VBN NG VSS sg13_hv_nmos w=4u l=2u
XCCP ZP OUT cap_cmim w=31u l=31u
.ends opamp
.subckt other A B
XMZN NG VBN ZN VSS sg13_hv_nmos w=1u l=1u
.ends other
"""

# extraction: renamed devices, one a finger, drain and source either way round
EXTRACTED = """.subckt opamp INP INN OUT VDDA VSS NB PB NC PC TRIML TRIMR
X1 VDDA TRIML OUT VDDA sg13_hv_pmos w=10u l=0.5u
X8 OUT TRIML VDDA VDDA sg13_hv_pmos w=10u l=0.5u
X6 OUT ng VSS VSS sg13_hv_nmos w=10u l=1u
X14 zn vbn ng VSS sg13_hv_nmos w=10u l=2u
X15 ng vbn zn VSS sg13_hv_nmos w=10u l=2u
X16 TRIML vbp zp VDDA sg13_hv_pmos w=8u l=1u
X20 ng vbp TRIML VDDA sg13_hv_pmos w=4u l=1u
.ends
"""


def test_schematic_roles():
    roles = stability.find_roles(stability.subcircuit_devices(SCHEMATIC, "opamp"))
    assert roles == {"nulling_p": ["xmzp"], "output_p": ["xmpo"], "nulling_n": ["xmzn"], "output_n": ["xmno"]}


def test_extracted_roles_take_every_finger():
    roles = stability.find_roles(stability.subcircuit_devices(EXTRACTED, "opamp"))
    assert roles["output_p"] == ["x1", "x8"]
    assert roles["nulling_n"] == ["x14", "x15"]
    assert roles["nulling_p"] == ["x16"]
    assert roles["output_n"] == ["x6"]


def test_missing_role_fails():
    without_nulling = "\n".join(line for line in EXTRACTED.splitlines() if "zn" not in line)
    with pytest.raises(ValueError, match="nulling_n"):
        stability.find_roles(stability.subcircuit_devices(without_nulling, "opamp"))


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no MOS"):
        stability.subcircuit_devices(SCHEMATIC, "comparator")


def test_ratio_commands_sum_fingers_and_parallel_conductance():
    roles = {"nulling_p": ["x16"], "output_p": ["x1", "x8"], "nulling_n": ["x14", "x15"], "output_n": ["x6"]}
    text = stability.ratio_commands(roles)
    assert "let gm_p = @n.xopamp.x1.nsg13_hv_pmos[gm] + @n.xopamp.x8.nsg13_hv_pmos[gm]" in text
    assert "let rz_n = 1 / (@n.xopamp.x14.nsg13_hv_nmos[gds] + @n.xopamp.x15.nsg13_hv_nmos[gds])" in text
