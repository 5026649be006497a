import pytest

from talmox import spice


def test_figures_read():
    text = "noise\ngain_1k_db = 40.1\nf0_khz = 2.1e+02\nother junk\n"
    assert spice.figures(text, ["gain_1k_db", "f0_khz"]) == {"gain_1k_db": 40.1, "f0_khz": 210.0}


@pytest.mark.parametrize("text", [
    "gain_1k_db = \n",
    "gain_1k_db = 4O.1\n",
    "gain_1k_db = nan\n",
    "gain_1k_db = inf\n",
    "",
    "gain_1k_db: 40\n",
])
def test_figures_garbled_fail(text):
    with pytest.raises(spice.SimulationError):
        spice.figures(text, ["gain_1k_db"])


@pytest.mark.parametrize("line", [
    "Error on line 12 : xdut.x1 ...",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05",
    "tran simulation(s) aborted",
    "Error: no such vector v(outp)",
    "Error: Can't evaluate \"onoise_spectrum[0]\"",
])
def test_log_failures_are_caught(line):
    with pytest.raises(spice.SimulationError):
        spice.check_log("Circuit: x\n" + line + "\n")


def test_wrdata_read(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-6 1.5 1e-6 2.5\n")
    assert spice.read_wrdata(path, 3) == [[0.0, 1.0, 2.0], [1e-6, 1.5, 2.5]]


@pytest.mark.parametrize("content", ["", " 0.0 1.0 0.0\n", " 0.0 x 0.0 2.0\n"])
def test_wrdata_garbled_fails(tmp_path, content):
    path = tmp_path / "w.dat"
    path.write_text(content)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, 3)


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "absent.dat", 3)


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        spice.header("nokit_corner")


def test_stopped_transient_moves_down_the_settings(monkeypatch, tmp_path):
    decks = []

    def once(deck, workdir, name, timeout):
        decks.append(deck)
        if "method=trap" not in deck:
            raise spice.SimulationError("run.log: 'timestep too small'")
        return workdir

    monkeypatch.setattr(spice, "_run_once", once)
    spice.run(f"title\n{spice.TRANSIENT_OPTIONS[0]}\n.end\n", tmp_path)
    used = [next(line for line in deck.splitlines() if line.startswith(".options")) for deck in decks]
    trap = next(index for index, line in enumerate(spice.TRANSIENT_OPTIONS) if "method=trap" in line)
    assert used == list(spice.TRANSIENT_OPTIONS[:trap + 1])


def test_last_setting_failing_fails(monkeypatch, tmp_path):
    calls = []

    def once(deck, workdir, name, timeout):
        calls.append(deck)
        raise spice.SimulationError("run.log: 'timestep too small'")

    monkeypatch.setattr(spice, "_run_once", once)
    with pytest.raises(spice.SimulationError, match="timestep too small"):
        spice.run(f"title\n{spice.TRANSIENT_OPTIONS[1]}\n.end\n", tmp_path)
    assert len(calls) == len(spice.TRANSIENT_OPTIONS) - 1


@pytest.mark.parametrize("deck, message", [
    (".options method=gear reltol=1e-5\n", "run.log: 'timestep too small'"),
    (f"{spice.TRANSIENT_OPTIONS[0]}\n", "run.log: 'simulation(s) aborted'"),
])
def test_other_failures_are_not_run_again(monkeypatch, tmp_path, deck, message):
    calls = []

    def once(deck, workdir, name, timeout):
        calls.append(deck)
        raise spice.SimulationError(message)

    monkeypatch.setattr(spice, "_run_once", once)
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path)
    assert len(calls) == 1


def test_aborted_transient_names_its_cause():
    log = ("doAnalyses: TRAN:  Timestep too small; time = 2.4e-06\n"
           "tran simulation(s) aborted\nError: incomplete or empty netlist\n")
    with pytest.raises(spice.SimulationError, match="timestep too small"):
        spice.check_log(log)


@pytest.mark.parametrize("log", [
    "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n",
    "Note: Transient op started\n",
    "Warning: Source stepping failed\n",
])
def test_fallback_to_a_transient_operating_point_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(spice.SimulationError):
        spice.check_operating_point(tmp_path / "run.log", "held run")


def test_operating_point_by_stepping_passes_and_a_missing_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert "completed" in spice.check_operating_point(tmp_path / "run.log", "held run")
    with pytest.raises(spice.SimulationError):
        spice.check_operating_point(tmp_path / "none.log", "held run")
