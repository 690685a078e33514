import math
import operator
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from plovt import pool
from plovt.cells import Cell, Pin
from plovt.deck import Deck, DeckError, Instance, Prelude, Stimulus, loaded_files
from plovt.pool import Cache, Session, SimulationError, final_step_failure, pool_limit, run_jobs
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

def test_run_jobs_by_name():
    jobs = [("power", pow, (2, 5)), ("root", math.sqrt, (9.0,)), ("sum", sum, ([1, 2, 3],))]
    assert run_jobs(jobs, 2) == {"power": 32, "root": 3.0, "sum": 6}


def test_run_jobs_failure_names_job():
    jobs = [("root", math.sqrt, (9.0,)), ("divide", operator.truediv, (1.0, 0.0))]
    with pytest.raises(SimulationError, match="job divide failed"):
        run_jobs(jobs, 2)


def test_pool_limit():
    cores = len(os.sched_getaffinity(0))
    assert pool_limit("cores") == cores
    assert pool_limit("cores2") == cores ** 2
    with pytest.raises(ValueError):
        pool_limit("cores3")
    with pytest.raises(ValueError):
        pool_limit(4)
