import os
from pathlib import Path

import pytest

from twinagebench import spice
from twinagebench.kit import KIT
from conftest import refused

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases_as_decks(monkeypatch):
    monkeypatch.setattr(spice, "DECKS", CASES)


def deck(name):
    return (CASES / name).read_text()


def without_quit(text):
    return "\n".join(line for line in text.splitlines() if line.strip() != "quit") + "\n"


# templates

def test_render_fills_fields(cases_as_decks):
    text = spice.render("spice_template.sp", title="rc for the runner", stop="1n")

    assert text.splitlines()[0] == "* rc for the runner"
    assert "tran 10p 1n" in text
    assert "@{" not in text


def test_render_refuses_template_without_quit(cases_as_decks):
    refused(lambda: spice.render("spice_template_no_quit.sp", title="rc", stop="1n"),
            "spice_template_no_quit.sp", "quit")


def test_render_refuses_missing_template(cases_as_decks):
    refused(lambda: spice.render("spice_absent.sp", title="rc"), "spice_absent.sp", "missing")


def test_render_refuses_missing_field(cases_as_decks):
    refused(lambda: spice.render("spice_template.sp", title="rc"), "spice_template.sp", "stop")


def test_render_refuses_malformed_field(cases_as_decks):
    refused(lambda: spice.render("spice_template_malformed.sp", title="rc", stop="1n"),
            "spice_template_malformed.sp", "malformed")


def test_real_template_names_its_missing_field():
    refused(lambda: spice.render("edge.sp", title="edge"), "edge.sp", "needs field")


def test_every_template_ends_its_control_block_with_quit():
    templates = sorted(spice.DECKS.glob("*.sp"))

    assert templates
    for path in templates:
        spice.check_control(path.read_text(), path.name)


# the .control block

def test_check_control_accepts_quit_before_comments_and_blanks():
    spice.check_control(".control\ntran 1p 1n\nQUIT\n* done\n\n.endc\n", "case")


@pytest.mark.parametrize("text, words", [
    (".control\ntran 1p 1n\n.endc\n", ["does not end with quit"]),
    (".control\nquit\necho after\n.endc\n", ["does not end with quit"]),
    (".control\ntran 1p 1n\nquit\n", ["no .endc"]),
    (".control\nquit\n.endc\n.control\ntran 1p 1n\n.endc\n", ["does not end with quit"]),
])
def test_check_control_refuses(text, words):
    refused(lambda: spice.check_control(text, "case_deck"), "case_deck", *words)


# environment

def test_environment_names_the_kit_and_one_thread(kit, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")

    environment = spice.environment(kit)

    assert environment["PDK"] == KIT
    assert environment["PDK_ROOT"] == str(kit.root.parent)
    assert environment["OMP_NUM_THREADS"] == "1"


@pytest.mark.parametrize("value", ["0", "many", "-1", "1.5"])
def test_workers_refuses(monkeypatch, value):
    monkeypatch.setenv("TWINAGEBENCH_JOBS", value)

    refused(spice.workers, "TWINAGEBENCH_JOBS", value)


def test_workers_accepts_one(monkeypatch):
    monkeypatch.setenv("TWINAGEBENCH_JOBS", "1")

    assert spice.workers() == 1


def test_workers_defaults_to_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.delenv("TWINAGEBENCH_JOBS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})

    assert spice.workers() == 2
