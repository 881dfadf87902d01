"""Settling and seeded operating points (benches/settled.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import settled  # noqa: E402


def test_last_point_known_answer():
    voltages = settled.last_point((CASES / "settle_case.ascii").read_text())
    assert voltages == {"a": pytest.approx(1.0), "b": pytest.approx(0.9948726520)}


def test_last_point_leaves_out_device_nodes():
    voltages = settled.last_point((CASES / "settle_internal.ascii").read_text())
    assert set(voltages) == {"a", "b"}
    assert voltages["b"] == pytest.approx(0.9948726520)


def test_last_point_truncated_fails():
    with pytest.raises(RuntimeError):
        settled.last_point((CASES / "settle_truncated.ascii").read_text())


def test_last_point_garbled_fails():
    with pytest.raises(RuntimeError):
        settled.last_point("Title: nothing\nNo. Variables: x\n")


def test_failure_in_finds_the_first_failure():
    output = "Note: Starting dynamic gmin stepping\nNote: Transient op started\nError: no convergence\n"
    assert settled.failure_in(output) == "Note: Transient op started"
    assert settled.failure_in("Note: Dynamic gmin stepping completed\nvalue d 1e-3\n") is None


def test_draws_known_answer_and_order():
    assert settled.draws("draw 1 2.5e-06\nnoise\ndraw 0 8.0001e-06\n", 2) == [8.0001e-06, 2.5e-06]


def test_draws_missing_probe_fails():
    with pytest.raises(RuntimeError, match="not all printed"):
        settled.draws("draw 0 8e-06\n", 2)


def test_draws_garbled_value_is_not_read():
    with pytest.raises(RuntimeError):
        settled.draws("draw 0 8e-06\ndraw 1 2.5x-06\n", 2)


def test_same_draw_both_orders():
    assert settled.same_draw([8.0e-6, 2.0e-6], [8.0e-6, 2.0e-6])
    assert not settled.same_draw([8.0e-6, 2.0e-6], [8.0e-6, 2.001e-6])
    assert not settled.same_draw([8.0e-6, 2.001e-6], [8.0e-6, 2.0e-6])
    assert not settled.same_draw([8.0e-6], [8.0e-6, 2.0e-6])


def test_state_nodes_follow_their_controls():
    nodes = dict(settled.state_nodes())
    assert len(nodes) == 4 * (7 + 5 + 4)
    assert nodes["xdut.d6"] == "{t6*vdd}"
    assert nodes["xdut.db6"] == "{(1-t6)*vdd}"
    assert nodes["xdut.calh"] == "{cal*vdd}"
    assert nodes["xdut.calyb"] == "{(1-cal)*vddd}"
    assert nodes["xdut.clkh"] == "{latch*vdd}"


def test_points_text_guesses_only_free_nodes():
    text, guessed = settled.points_text("h.spice", "n.spice", ROOT, ["RIN VCMS VIN 1k"],
                                        {"xdut.nb": 0.75, "xdut.d3": 3.3, "vout": 1.5})
    assert guessed == ["vout", "xdut.nb"]
    assert ".param s1=0.75" in text
    assert ".nodeset v(xdut.nb)={s1}" in text
    assert ".nodeset v(xdut.d3)={t3*vdd}" in text
    assert "{s" not in text.split(".nodeset v(xdut.d3)")[1].split("\n")[0]


# a divider whose output follows two controls, so the reset state is seen too
POINTS_DECK = """* points known answer
.param {controls}
V1 top 0 {{1 + t0 + 2*cal}}
R1 top vout 1k
R2 vout 0 1k
V2 vcm 0 0.25
.end
"""
PROBES = ["@r1[resistance]"]
READ = ["let d = v(vout) - v(vcm)", 'echo "value $&d"']


def points(tmp_path, draws):
    controls = " ".join(f"{name}=0" for name in settled.CONTROLS)
    return settled.Points(POINTS_DECK.format(controls=controls), [], tmp_path, draws, PROBES, setup=[])


def value(lines):
    return float(next(line.split()[1] for line in lines if line.startswith("value ")))


def test_points_known_answer(tmp_path):
    session = points(tmp_path, [1000.0])
    try:
        # reset state has cal = 1: V1 = 1 + 1 + 2
        assert value(session.solve({"t0": 1}, READ)) == pytest.approx(1.75)
        assert value(session.solve({"cal": 0}, READ)) == pytest.approx(0.25)
    finally:
        session.close()


def test_points_on_another_draw_fail(tmp_path):
    session = points(tmp_path, [999.0])
    try:
        with pytest.raises(RuntimeError, match="mismatch draw"):
            session.solve({}, READ)
    finally:
        session.close()


def test_points_garbled_deck_fails(tmp_path):
    session = settled.Points((CASES / "replay_garbled.sp").read_text(), [], tmp_path, [1000.0], PROBES, setup=[])
    with pytest.raises(RuntimeError):
        session.solve({}, READ)
    session.process.kill()


def test_nearest_takes_the_fewest_differences_in_both_orders():
    cal = ({"cal": 1, "fb": 1, "t0": 0}, "cal")
    normal = ({"cal": 0, "fb": 0, "t0": 0}, "normal")
    assert settled.nearest([cal, normal], {"cal": 1, "fb": 1, "t0": 1}) == "cal"
    assert settled.nearest([normal, cal], {"cal": 1, "fb": 1, "t0": 1}) == "cal"
    assert settled.nearest([cal, normal], {"cal": 0, "fb": 0, "t0": 1}) == "normal"


def test_nearest_takes_the_latest_on_a_tie():
    first = ({"t0": 0}, "first")
    second = ({"t0": 0}, "second")
    assert settled.nearest([first, second], {"t0": 1}) == "second"
    assert settled.nearest([], {"t0": 1}) is None


def test_starting_guesses_come_from_the_fixture():
    guesses = settled.starting_guesses(ROOT)
    assert guesses and all(line.startswith((".nodeset", ".option gmin")) for line in guesses)
    assert any("xdut.xbias" in line for line in guesses)


def test_starting_guesses_without_a_fixture_fail(tmp_path):
    with pytest.raises(RuntimeError, match="fixture"):
        settled.starting_guesses(tmp_path)


def test_settle_text_starts_from_a_dc_solution_on_the_own_header():
    text = settled.settle_text("run/header.spice", "run/cells.spice", ROOT, ["VSIG SIG VCMS dc 0"], "s.raw")
    lines = text.splitlines()
    assert ".include run/header.spice" in lines and ".include run/cells.spice" in lines
    assert "VDDA VDDA 0 {vdd}" in lines and "pwl" not in text
    assert " uic" not in text and ".ic " not in text
    assert any(line.startswith(".nodeset v(xdut.xbias.a)") for line in lines)
    assert settled.SETTLE_SAMPLE in lines and "write s.raw" in lines
    assert sum(line.startswith("let draw") for line in lines) == len(settled.DRAW_PROBES)


def test_settle_text_without_a_fixture_fails(tmp_path):
    with pytest.raises(RuntimeError, match="fixture"):
        settled.settle_text("h.spice", "n.spice", tmp_path, [], "s.raw")


# a divider settled by a DC solution and a short transient
DIVIDER = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
C1 b 0 1n
.control
tran 1u 5u 4u 1u
set filetype=ascii
write {raw}
.endc
.end
"""


def test_transient_end_known_answer(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    voltages, _ = settled.transient_end(tmp_path / "settle.sp", DIVIDER.format(raw="settle.raw"), tmp_path)
    assert voltages == {"a": pytest.approx(1.0), "b": pytest.approx(0.75)}
    assert not (tmp_path / "settle.raw").exists()


def test_transient_end_without_raw_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no raw file"):
        settled.transient_end(tmp_path / "settle.sp", DIVIDER.format(raw="elsewhere/settle.raw"), tmp_path)


def test_transient_end_of_a_garbled_deck_fails(tmp_path):
    text = DIVIDER.format(raw="settle.raw").replace("R2 b 0 3k", "R2 b 0 3kq z")
    with pytest.raises(RuntimeError):
        settled.transient_end(tmp_path / "settle.sp", text, tmp_path)


def test_transient_end_of_a_stopped_analysis_fails(tmp_path):
    text = DIVIDER.format(raw="settle.raw").replace("tran 1u 5u 4u 1u", "tran 1u 5u 4u 1u\necho Error: timestep too small")
    with pytest.raises(RuntimeError, match="settling transient: Error: timestep too small"):
        settled.transient_end(tmp_path / "settle.sp", text, tmp_path)


def test_transient_end_leaves_no_file_outside_its_folder(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    settled.transient_end(run / "settle.sp", DIVIDER.format(raw="settle.raw"), run)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["run"]


def test_running_state_is_checked():
    settled.running({"xdut.nb": 0.7, "bias_ok": 1.2})
    with pytest.raises(RuntimeError, match="running bias"):
        settled.running({"xdut.nb": 0.01, "bias_ok": 1.2})
    with pytest.raises(RuntimeError, match="running bias"):
        settled.running({"xdut.nb": 0.7, "bias_ok": 0.0})
    with pytest.raises(RuntimeError, match="running bias"):
        settled.running({})


def test_ramp_text_starts_from_zero_with_vcm_on_the_ramp():
    text = settled.ramp_text("run/header.spice", "run/cells.spice", ROOT, ["VSIG SIG VCMS dc 0"], "s.raw")
    lines = text.splitlines()
    assert ".include run/header.spice" in lines and ".include run/cells.spice" in lines
    assert "VDDA VDDA 0 pwl(0 0 1u {vdd})" in lines and "VCMS VCMS 0 pwl(0 0 1u 1.5)" in lines
    assert "VCMS VCMS 0 1.5" not in lines and ".nodeset" not in text
    assert settled.SETTLE in lines and settled.SETTLE.endswith(" uic") and "write s.raw" in lines
    assert sum(line.startswith("let draw") for line in lines) == len(settled.DRAW_PROBES)


RUNNING = {"xdut.nb": 0.7, "bias_ok": 1.2}


def fake_transients(monkeypatch, failing):
    decks = []

    def transient_end(deck, text, workdir, words=settled.FAILURE_WORDS):
        decks.append(deck.name)
        if deck.name in failing:
            raise RuntimeError(f"settling transient: timestep too small in {deck.name}")
        return dict(RUNNING, deck=1.0 if deck.name == "settle.sp" else 2.0), "draw 0 1\ndraw 1 2\ndraw 2 3\n"

    monkeypatch.setattr(settled, "transient_end", transient_end)
    return decks


def test_settle_takes_the_dc_solution_first(tmp_path, monkeypatch):
    decks = fake_transients(monkeypatch, failing=())
    voltages, draws = settled.settle("h.spice", "n.spice", ROOT, [], tmp_path)
    assert decks == ["settle.sp"] and voltages["deck"] == 1.0 and draws == [1.0, 2.0, 3.0]


def test_settle_falls_back_on_its_own_ramp_when_the_dc_solution_fails(tmp_path, monkeypatch):
    decks = fake_transients(monkeypatch, failing=("settle.sp",))
    voltages, _ = settled.settle("h.spice", "n.spice", ROOT, [], tmp_path)
    assert decks == ["settle.sp", "ramp.sp"] and voltages["deck"] == 2.0


def test_settle_fails_when_both_starts_fail(tmp_path, monkeypatch):
    decks = fake_transients(monkeypatch, failing=("settle.sp", "ramp.sp"))
    with pytest.raises(RuntimeError, match="ramp.sp"):
        settled.settle("h.spice", "n.spice", ROOT, [], tmp_path)
    assert decks == ["settle.sp", "ramp.sp"]


def test_settle_falls_back_when_the_dc_solution_rests_without_bias(tmp_path, monkeypatch):
    decks = []

    def transient_end(deck, text, workdir, words=settled.FAILURE_WORDS):
        decks.append(deck.name)
        nb = 0.0 if deck.name == "settle.sp" else 0.7
        return {"xdut.nb": nb, "bias_ok": 1.2}, "draw 0 1\ndraw 1 2\ndraw 2 3\n"

    monkeypatch.setattr(settled, "transient_end", transient_end)
    voltages, _ = settled.settle("h.spice", "n.spice", ROOT, [], tmp_path)
    assert decks == ["settle.sp", "ramp.sp"] and voltages["xdut.nb"] == 0.7
