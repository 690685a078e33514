import os
import re
import shutil
import time
from pathlib import Path

import numpy as np
import pytest

from plovt import pool
from plovt.cells import Cell, Pin
from plovt.deck import Deck, DeckError, Instance, Prelude, Stimulus, loaded_files
from plovt.pool import Cache, Session, SimulationError, final_step_failure, pool_limit, run_jobs, step_failure
from plovt.raw import read_vectors

DECKS = Path(__file__).resolve().parent / "cases" / "decks"
NS = 1e-9
VDD = 1.2

RC_CELL = Cell(name="rcbuf", kind="ff", ports=("A", "Y", "VDD", "VSS"),
               pins=(Pin("A", "input"), Pin("Y", "output")), group={}, delay_arcs=(), constraints=())


# HELPERS

def rc_stimulus(t50=0.1 * NS):
    stimulus = Stimulus(["A"])
    stimulus.edge("A", t50, 0.02 * NS, 1)
    return stimulus


def rc_deck(tmp_path, netlist="rcbuf.sp", osdi=(), title="rc"):
    copy = tmp_path / netlist
    if not copy.exists():
        shutil.copyfile(DECKS / netlist, copy)
    prelude = Prelude(f".include {copy}", f".temp 25\n.param vdd={VDD}", loaded_files([copy]), tuple(osdi), VDD)
    stimulus = rc_stimulus()
    return Deck(title, RC_CELL, prelude, stimulus.structure(), [Instance("XY", "Y")],
                {**stimulus.params(), "cload": 1e-15})


def point(t50=0.1 * NS, cload=1e-15):
    return {**rc_stimulus(t50).params(), "cload": cload}


# CACHE KEY

def test_key_repeats(tmp_path):
    deck = rc_deck(tmp_path)
    commands = deck.commands(point(), 0.5 * NS, 5e-12, deck.vectors())
    assert Cache(tmp_path).key(deck, commands) == Cache(tmp_path).key(deck, commands)


def test_key_follows_loaded_file(tmp_path):
    deck = rc_deck(tmp_path)
    commands = deck.commands(point(), 0.5 * NS, 5e-12, deck.vectors())
    before = Cache(None).key(deck, commands)

    netlist = tmp_path / "rcbuf.sp"
    netlist.write_text(netlist.read_text().replace("R1 A Y 1k", "R1 A Y 2k"))
    assert Cache(None).key(deck, commands) != before


def test_key_follows_osdi(tmp_path):
    osdi = tmp_path / "model.osdi"
    osdi.write_bytes(b"\x7fELF model 1")
    deck = rc_deck(tmp_path, osdi=[osdi])
    commands = deck.commands(point(), 0.5 * NS, 5e-12, deck.vectors())
    before = Cache(None).key(deck, commands)

    osdi.write_bytes(b"\x7fELF model 2")
    assert Cache(None).key(deck, commands) != before


def test_key_follows_deck_and_commands(tmp_path):
    deck = rc_deck(tmp_path)
    other_deck = rc_deck(tmp_path, title="rc with another title")
    commands = deck.commands(point(), 0.5 * NS, 5e-12, deck.vectors())
    key = Cache(None).key(deck, commands)

    assert Cache(None).key(other_deck, commands) != key
    assert Cache(None).key(deck, deck.commands(point(cload=2e-15), 0.5 * NS, 5e-12, deck.vectors())) != key
    assert Cache(None).key(deck, deck.commands(point(), 0.6 * NS, 5e-12, deck.vectors())) != key


def test_key_follows_ngspice_version(tmp_path, monkeypatch):
    deck = rc_deck(tmp_path)
    commands = deck.commands(point(), 0.5 * NS, 5e-12, deck.vectors())
    before = Cache(None).key(deck, commands)

    monkeypatch.setattr(pool, "ngspice_version", lambda: "ngspice-0")
    assert Cache(None).key(deck, commands) != before


# CACHE ENTRIES

def test_entry_needs_matching_stamp(tmp_path):
    cache = Cache(tmp_path / "cache")
    key = "ab" + "0" * 62
    folder = tmp_path / "cache" / "ab"
    folder.mkdir(parents=True)
    raw = folder / f"{key}.raw"
    raw.write_bytes(b"raw")
    assert cache.lookup(key) is None

    raw.with_suffix(".stamp").write_text("ab" + "1" * 62 + "\n")
    assert cache.lookup(key) is None

    source = tmp_path / "p0.raw"
    source.write_bytes(b"new raw")
    stored = cache.store(key, source)
    assert cache.lookup(key) == stored == raw
    assert raw.read_bytes() == b"new raw"


def test_no_cache_root(tmp_path):
    source = tmp_path / "p0.raw"
    source.write_bytes(b"raw")
    cache = Cache(None)
    assert cache.store("ab" + "0" * 62, source) == source
    assert cache.lookup("ab" + "0" * 62) is None


# FINAL STEP FAILURE

COMMANDS = "alterparam cload=1e-15\nreset\ntran 100e-13 44200e-13 0 100e-13\nwrite RAW v(a)"


def test_final_step_failure():
    message = "run: Timestep too small; time = 4.42e-09, timestep = 1.25e-22: trouble with node y_xy"
    assert final_step_failure(message, COMMANDS)
    assert not final_step_failure(message.replace("4.42e-09", "4.41e-09"), COMMANDS)
    assert not final_step_failure(message.replace("4.42e-09", "4.4201e-09"), COMMANDS)
    assert not final_step_failure("run: singular matrix: check node y_xy", COMMANDS)
    assert not final_step_failure(message, "reset")


# SESSION

def test_session_runs_then_caches(tmp_path):
    deck = rc_deck(tmp_path)
    with Session(tmp_path / "run", deck, Cache(tmp_path / "cache")) as session:
        raw = session.run(point(), 0.5 * NS, 5e-12, deck.vectors(), "p0")
        assert (session.transients, session.cached) == (1, 0)
        assert (tmp_path / "run" / "p0.raw").stat().st_size > 0

        again = session.run(point(), 0.5 * NS, 5e-12, deck.vectors(), "p0")
        assert again == raw
        assert (session.transients, session.cached) == (1, 1)

    vectors = read_vectors(raw, ["time", "v(a)", "v(y_xy)"])
    assert vectors["time"][-1] == pytest.approx(0.5 * NS)
    assert vectors["v(y_xy)"][-1] == pytest.approx(VDD, abs=1e-3)
    assert np.interp(0.05 * NS, vectors["time"], vectors["v(y_xy)"]) == pytest.approx(0.0, abs=1e-3)


def test_session_extra_parameter_raises(tmp_path):
    deck = rc_deck(tmp_path)
    with Session(tmp_path / "run", deck, Cache(None)) as session:
        with pytest.raises(DeckError):
            session.run({**point(), "bogus": 1.0}, 0.5 * NS, 5e-12, deck.vectors(), "p0")


# ngspice only prints an error for alterparam on a name the deck lacks and still writes the raw file,
# so the deck's own parameter list is widened here to reach that case.
def test_session_parameter_missing_in_deck_raises(tmp_path):
    deck = rc_deck(tmp_path)
    deck.param_names += ("bogus",)
    with Session(tmp_path / "run", deck, Cache(None)) as session:
        with pytest.raises(SimulationError, match="bogus"):
            session.run({**point(), "bogus": 1.0}, 0.5 * NS, 5e-12, deck.vectors(), "p0")


def test_session_unknown_model_raises(tmp_path):
    deck = rc_deck(tmp_path, "rcbuf_unknown_model.sp")
    with Session(tmp_path / "run", deck, Cache(None)) as session:
        with pytest.raises(SimulationError, match="Error on line"):
            session.run(point(), 0.5 * NS, 5e-12, deck.vectors(), "p0")


def test_session_unknown_model_names_cause(tmp_path):
    deck = rc_deck(tmp_path, "rcbuf_unknown_model.sp")
    with Session(tmp_path / "run", deck, Cache(None)) as session:
        with pytest.raises(SimulationError, match="missing_nmos|valid modelname"):
            session.run(point(), 0.5 * NS, 5e-12, deck.vectors(), "p0")


# JOBS

def finished(transients, value=None):
    return {"value": value, "stats": {"transients": transients}}


def divide(numerator, denominator):
    return finished(1, numerator / denominator)


def after_flag(flag, transients):
    for _ in range(2000):
        if Path(flag).exists():
            return finished(transients)
        time.sleep(0.005)
    raise RuntimeError(f"{flag} never appeared")


def raise_flag(flag, transients):
    Path(flag).write_text("done\n")
    return finished(transients)


def no_stats():
    return {"value": 1}


def empty_stats():
    return {"stats": {}}


def bare_number():
    return 32


def text_count():
    return {"stats": {"transients": "12"}}


PROGRESS = re.compile(r"plovt: (\S+) (\S+) (\S+) done, (\d+) of (\d+) jobs, (\d+) transients")


def progress_lines(text):
    lines = text.splitlines()
    matches = [PROGRESS.fullmatch(line) for line in lines]
    assert all(matches), lines
    return [(cell, corner, job, int(done), int(total), int(transients))
            for cell, corner, job, done, total, transients in (match.groups() for match in matches)]


def test_run_jobs_by_name():
    jobs = [("cell/corner/small", finished, (5, "a")), ("cell/corner/large", finished, (50, "b")),
            ("cell/other/delay_CLK/3", finished, (7, "c"))]
    results = run_jobs(jobs, 2)
    assert {name: result["value"] for name, result in results.items()} == {
        "cell/corner/small": "a", "cell/corner/large": "b", "cell/other/delay_CLK/3": "c"}


def test_run_jobs_failure_names_job():
    jobs = [("cell/corner/root", finished, (1, 3.0)), ("cell/corner/divide", divide, (1.0, 0.0))]
    with pytest.raises(SimulationError, match="job cell/corner/divide failed"):
        run_jobs(jobs, 2)


# PROGRESS LINES

# The first job waits for the flag that the second one writes, so the second always finishes first.
def test_progress_in_finishing_order(tmp_path, capsys):
    flag = tmp_path / "flag"
    jobs = [("sg13g2_dfrbp_1/typ_1p20V_25C/setup_rising_D_rise", after_flag, (str(flag), 40)),
            ("sg13g2_dfrbp_1/typ_1p20V_25C/delay_CLK/3", raise_flag, (str(flag), 3))]
    run_jobs(jobs, 2)
    assert progress_lines(capsys.readouterr().err) == [
        ("sg13g2_dfrbp_1", "typ_1p20V_25C", "delay_CLK/3", 1, 2, 3),
        ("sg13g2_dfrbp_1", "typ_1p20V_25C", "setup_rising_D_rise", 2, 2, 43)]


def test_progress_transients_add_up(capsys):
    counts = {f"sg13g2_dlhq_1/typ_1p20V_25C/job{number}": 3 * number + 1 for number in range(12)}
    jobs = [(name, finished, (count,)) for name, count in counts.items()]
    run_jobs(jobs, 3)
    lines = progress_lines(capsys.readouterr().err)

    assert [line[3] for line in lines] == list(range(1, 13))
    assert {line[4] for line in lines} == {12}
    names = [f"{cell}/{corner}/{job}" for cell, corner, job, *_ in lines]
    assert sorted(names) == sorted(counts)
    running = 0
    for name, line in zip(names, lines):
        running += counts[name]
        assert line[5] == running
    assert lines[-1][5] == sum(counts.values()) == 210


@pytest.mark.parametrize("name", ["cell/corner", "cell", "cell//job", "/corner/job", "cell/corner/", ""])
def test_job_name_not_cell_corner_job_raises(name, capsys):
    jobs = [("cell/corner/first", finished, (1,)), (name, finished, (2,))]
    with pytest.raises(SimulationError, match="not CELL/CORNER/JOB"):
        run_jobs(jobs, 2)
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("function", [no_stats, empty_stats, bare_number, text_count])
def test_result_without_transient_count_raises(function):
    jobs = [("cell/corner/first", finished, (1,)), ("cell/corner/bad", function, ())]
    with pytest.raises(SimulationError, match="job cell/corner/bad returned"):
        run_jobs(jobs, 2)


def test_pool_limit():
    cores = len(os.sched_getaffinity(0))
    assert pool_limit("cores") == cores
    assert pool_limit("cores2") == cores ** 2
    with pytest.raises(ValueError):
        pool_limit("cores3")
    with pytest.raises(ValueError):
        pool_limit(4)


def test_step_failure_anywhere_in_the_run():
    assert step_failure('doAnalyses: TRAN:  Timestep too small; time = 5.449e-08, timestep = 5e-24: '
                        'trouble with node "vvss#branch"')
    assert not step_failure("run: singular matrix: check node y_xy")
    assert not step_failure("")
