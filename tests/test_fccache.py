import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import fccache  # noqa: E402


def deck(folder, title="bench a, corner tt", value="1k", writes="wrdata out.txt v(a)"):
    return f"""{title}
.include {folder}/header.spice
.include {folder}/cells.spice
r1 a 0 {value}
.control
tran 1n 10n
{writes}
.endc
.end
"""


def make_folder(base, name, cells_title, cells_body="* body\n.subckt x a\n.ends\n"):
    folder = os.path.join(base, name)
    os.makedirs(folder)
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write("* tt\n.temp 25\n")
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(f"* The cells of bench {cells_title}\n{cells_body}")
    return folder


def run(folder, text, log="v = 1\n"):
    """Stands in for ngspice: writes the deck's wrdata file, then stores the run."""
    with open(os.path.join(folder, "out.txt"), "w") as handle:
        handle.write(f"0 {folder}\n")
    fccache.store(text, folder, log)


@pytest.fixture
def cache(tmp_path, monkeypatch):
    monkeypatch.setenv("FC_SIM_CACHE", str(tmp_path / "cache"))
    return tmp_path


def test_same_deck_in_another_folder_is_copied(cache):
    first = make_folder(cache, "loop", "loop")
    second = make_folder(cache, "model", "model")
    run(first, deck(first))
    log = fccache.fetch(deck(second, title="bench b, corner tt"), second)
    assert log.startswith("v = 1\n") and first in log.splitlines()[-1]
    with open(os.path.join(second, "out.txt")) as handle:
        assert handle.read() == f"0 {first}\n"


def test_a_changed_value_or_include_is_not_copied(cache):
    first = make_folder(cache, "loop", "loop")
    run(first, deck(first))
    other = make_folder(cache, "model", "model")
    assert fccache.fetch(deck(other, value="2k"), other) is None
    changed = make_folder(cache, "fault", "loop", cells_body="* body\n.subckt x a b\n.ends\n")
    assert fccache.fetch(deck(changed), changed) is None


def test_without_the_variable_nothing_is_kept(tmp_path, monkeypatch):
    monkeypatch.delenv("FC_SIM_CACHE", raising=False)
    first = make_folder(tmp_path, "loop", "loop")
    run(first, deck(first))
    second = make_folder(tmp_path, "model", "model")
    assert fccache.fetch(deck(second), second) is None
    assert not os.path.exists(tmp_path / "cache")


@pytest.mark.parametrize("writes", ["write out.raw v(a)", "wrdata /elsewhere/out.txt v(a)",
                                    "print v(a) > out.txt"])
def test_other_writes_are_never_shared(cache, writes):
    first = make_folder(cache, "loop", "loop")
    assert fccache.outputs(deck(first, writes=writes), first) is None
    fccache.store(deck(first, writes=writes), first, "log\n")
    assert not os.path.exists(cache / "cache")


def test_a_missing_include_is_never_shared(cache):
    first = make_folder(cache, "loop", "loop")
    os.remove(os.path.join(first, "cells.spice"))
    assert fccache.key(deck(first), first) is None


def test_the_run_folder_path_does_not_count(cache):
    first = make_folder(cache, "loop", "loop")
    second = make_folder(cache, "model", "model")
    absolute = f"wrdata {first}/out.txt v(a)"
    assert fccache.key(deck(first, writes=absolute), first) == \
        fccache.key(deck(second, writes=absolute.replace(first, second)), second)
    assert fccache.outputs(deck(first, writes=absolute), first) == ["out.txt"]
