import argparse

import pytest

from twinagebench import arcs, cli


def test_help_names_cells_corners_and_environment(capsys):
    with pytest.raises(SystemExit) as leaving:
        cli.main(["--help"])
    assert leaving.value.code == 0

    listed = {line.split()[0] for line in capsys.readouterr().out.splitlines() if line.strip()}
    names = {*arcs.LIBRARY_CELLS, "typ", "aged10y"}
    variables = {"PDK_ROOT", "TWINAGEBENCH_RUNS", "TWINAGEBENCH_JOBS", "TWINAGEBENCH_SCHEDULER"}
    assert names | variables <= listed, sorted(names | variables - listed)


def test_every_subcommand_has_help():
    subparsers = next(action for action in cli.parser()._actions if isinstance(action, argparse._SubParsersAction))
    helps = {choice.dest: choice.help for choice in subparsers._choices_actions}
    assert set(helps) == set(subparsers.choices)
    for name, subparser in subparsers.choices.items():
        assert helps[name] and helps[name].strip(), name
        assert subparser.description == helps[name], name


def test_unknown_subcommand(capsys):
    with pytest.raises(SystemExit) as leaving:
        cli.main(["characterise-everything"])
    assert leaving.value.code != 0
    assert "invalid choice: 'characterise-everything'" in capsys.readouterr().err
