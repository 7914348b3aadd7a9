"""The whole IP's idle start and the rawfile reader behind its operating point."""

import pathlib

import pytest

from waveforms import NS

import boomspine
import ngspice

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_raw_point_reads_the_first_point():
    values = ngspice.raw_point(CASES / "op_rawfile.txt")
    assert values == {"vctrl": 0.6, "xtop.xpfd.qbu": 1.26, "n.xtop.xm1.nsg13_lv_nmos#bd": -0.1}


def test_raw_point_reads_a_later_point():
    values = ngspice.raw_point(CASES / "op_rawfile.txt", 1)
    assert values["vctrl"] == pytest.approx(0.599)
    assert values["xtop.xpfd.qbu"] == pytest.approx(1.25)


@pytest.mark.parametrize("name, index", [("op_rawfile_garbled.txt", 0), ("op_rawfile.txt", 2), ("missing.txt", 0)])
def test_raw_point_fails_on_bad_input(name, index):
    with pytest.raises(ngspice.SimulationError):
        ngspice.raw_point(CASES / name, index)


def test_raw_point_fails_on_a_value_that_is_not_a_number(tmp_path):
    text = (CASES / "op_rawfile.txt").read_text().replace("6.000000000000000e-01", "six", 1)
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(ngspice.SimulationError):
        ngspice.raw_point(tmp_path / "bad.raw")


def test_top_deck_starts_from_the_idle_state(monkeypatch):
    monkeypatch.setenv("BOOMSPINE_CORNER", "fast")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    deck, signals = boomspine.top_deck("open", 16, 0.6, 10 * NS, 4)
    ic = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert len(ic) == 1
    held = dict(item[2:].split(")=") for item in ic[0].split()[1:])
    assert {node: float(value) for node, value in held.items()} == {
        "xtop.xpfd.qbu": 1.26, "xtop.xpfd.qbd": 1.26, "xtop.xfbdiv.xconv.cn": 1.26,
        "xtop.xfbdiv.c2gb": 1.26, "xtop.xfbdiv.c1gb": 1.26, "xtop.xfbdiv.c500mb": 1.26, "xtop.xfbdiv.fbb": 1.26,
        "xtop.xfbdiv.xtspc1.y": 0.0, "xtop.xfbdiv.xtspc2.y": 0.0, "xtop.xfbdiv.xtspc3.y": 0.0,
        "xtop.xfbdiv.xtspc4.y": 0.0}
    assert {f"v({node})" for node in held} <= set(signals)


def write_raw(path, values):
    """An ascii rawfile of one point with VALUES as node voltages."""
    names = list(values)
    lines = ["Title: * fake", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names) + 1}",
             "No. Points: 1", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{k + 1}\tv({name})\tvoltage" for k, name in enumerate(names)]
    lines += ["Values:", " 0\t0.0"] + [f"\t{values[name]:.9e}" for name in names]
    path.write_text("\n".join(lines) + "\n")


def idle_solution(vdd=1.2, **changes):
    values = {"vctrl": 0.6, "xtop.xfilter.n1": 0.6, "vtrack": 0.6135, "fb": vdd, "ref_in": 0.0}
    values.update({node: vdd for node in boomspine.IDLE_HIGH})
    values.update({node: 0.0 for node in boomspine.IDLE_LOW})
    values.update({f"xtop.node{k}": 0.001 * k for k in range(120)})
    values.update(changes)
    return values


@pytest.fixture
def fake_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("BOOMSPINE_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(boomspine, "_operating_points", {})
    decks = []

    def install(values, log="Note: Dynamic gmin stepping completed\n"):
        def run(deck, name, folder):
            decks.append(deck)
            folder = ngspice.rundir(folder, name)
            folder.mkdir(parents=True, exist_ok=True)
            write_raw(folder / "op.raw", values)
            return log
        monkeypatch.setattr(ngspice, "run", run)
        return decks
    return install


def test_operating_point_from_the_idle_state(fake_run):
    decks = fake_run(idle_solution())
    values = boomspine.operating_point(4)
    assert values["xtop.node100"] == pytest.approx(0.1)
    assert values["xtop.xpfd.qbu"] == pytest.approx(1.2)
    assert not {"vctrl", "vtrack", "fb", "xtop.xfilter.n1"} & set(values)
    # a transient one step long, because only its operating point holds the .ic nodes
    assert "tran 2.500e-12 2.500e-12" in decks[0].splitlines()
    assert "op" not in decks[0].splitlines()


@pytest.mark.parametrize("changes", [{"xtop.xpfd.qbd": 0.63}, {"xtop.xfbdiv.xtspc3.y": 0.4},
                                     {"vctrl": 0.58}, {"vtrack": 0.66}])
def test_operating_point_fails_away_from_the_idle_state(fake_run, changes):
    fake_run(idle_solution(**changes))
    with pytest.raises(ngspice.SimulationError):
        boomspine.operating_point(4)


def test_operating_point_fails_on_a_missing_idle_node(fake_run):
    values = idle_solution()
    del values["xtop.xfbdiv.fbb"]
    fake_run(values)
    with pytest.raises(ngspice.SimulationError, match="fbb"):
        boomspine.operating_point(4)


def test_operating_point_fails_on_a_transient_one(fake_run):
    fake_run(idle_solution(), log="Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(ngspice.SimulationError, match="no operating point"):
        boomspine.operating_point(4)
