import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import noise_parts  # noqa: E402

CASES = ROOT / "tests" / "cases"


def values():
    return noise_parts.read_raw((CASES / "noise_parts_raw.txt").read_text())


def test_blocks_of_a_known_split():
    # 120, 40 and 30 nV at the output add to 130 nV; the gain is 13
    referred, largest = noise_parts.split(values())
    assert referred["opamp"] == pytest.approx(120e-9 / 13)
    assert referred["ladder"] == pytest.approx(40e-9 / 13)
    assert referred["trimdac"] == pytest.approx(30e-9 / 13)
    assert referred["bench"] == 0
    assert [device for device, _ in largest][:3] == ["q.xdut.xopamp.xq1", "n.xdut.xladder.xr1",
                                                     "n.xdut.xtrimdac.xms0"]


def test_generators_are_not_counted_beside_their_device():
    totals = noise_parts.device_totals(values())
    assert totals["q.xdut.xopamp.xq1"] == pytest.approx(120e-9)
    assert len(totals) == 4


def test_parts_that_do_not_add_up_fail():
    broken = values()
    broken["onoise_n.xdut.xladder.xr1.nr3_cmc"] = 80e-9
    with pytest.raises(RuntimeError):
        noise_parts.split(broken)


def test_a_run_without_totals_fails():
    broken = values()
    del broken["inoise_spectrum"]
    with pytest.raises(RuntimeError):
        noise_parts.split(broken)


def test_a_garbled_raw_file_fails():
    text = (CASES / "noise_parts_raw.txt").read_text().replace("No. Points: 1", "No. Points: 2")
    with pytest.raises(RuntimeError):
        noise_parts.read_raw(text)
