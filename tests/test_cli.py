# ============================================================================
# test_cli.py    pocsteer command refusals and output folder safety
# ============================================================================

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from pocsteer import cli, prims

RING_VIEWS = {"ring.gds", "ring.sch", "ring.sym", "ring.spice"}


def case(argv, parameter, allowed, *marks):
    return pytest.param(argv, parameter, allowed, id=" ".join(argv), marks=marks)


# Arguments, the parameter the message names, and a piece of the allowed range
REFUSALS = [
    case(["prim", "unitarray", "--units", "0"], "units:", "from 1 to 127"),
    case(["prim", "unitarray", "--l", "0.4u"], "l:", "0.45 to 20 um"),
    case(["prim", "swpair", "--l", "0.12u"], "l:", "0.13 to 10 um"),
    case(["prim", "swpair", "--l", "0.4u", "--flavour", "hv"], "l:", "0.45 um"),
    case(["prim", "unitarray", "--fingers", "0"], "fingers:", "from 1 to 32"),
    case(["prim", "swpair", "--fingers", "0"], "fingers:", "from 1 to 64"),
    case(["prim", "swpair", "--w", "0.5u", "--fingers", "4"], "w:", "0.15 to 33 um a finger"),
    case(["prim", "unitarray", "--w", "12u", "--fingers", "4"], "w:", "3.28 to 38.5 um a finger"),
    case(["prim", "swpair", "--w", "1.001u", "--fingers", "4"], "w:", "0.01 um"),
    case(["prim", "unitarray", "--pattern", "spiral"], "pattern:", "centroid, row"),
    case(["prim", "unitarray", "--ring", "moat"], "ring:", "ptap, none"),
    case(["prim", "swpair", "--flavour", "xv"], "flavour:", "lv, hv"),
    case(["prim", "ring", "--kind", "moat"], "kind:", "ptap, ntap"),
    case(["prim", "unitarray", "--groups", "8,8,8,4,2"], "groups:", "units = 31"),
    case(["prim", "unitarray", "--groups", "16,8,8,4,2"], "groups:", "units = 31"),
    case(["prim", "unitarray", "--w", "2x"], "--w", "not a number"),
    case(["prim", "unitarray", "--units", "3x"], "--units", "not a whole number"),
    case(["--kit", "nokit", "prim", "ring"], "kit:", "ihp-sg13g2"),
    case(["prim", "unitarray", "--name", "a-b"], "name", "identifier"),
]


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("argv, parameter, allowed", REFUSALS)
def test_bad_input_is_refused(tmp_path, capsys, argv, parameter, allowed):
    code = cli.main([*argv, "-o", str(tmp_path / "out")])
    error = capsys.readouterr().err
    assert code == 2
    assert parameter in error
    assert allowed in error
    assert list(tmp_path.iterdir()) == []


def test_late_refusal_creates_no_parent(tmp_path, capsys):
    code = cli.main(["prim", "unitarray", "--w", "1.001u", "--fingers", "4",
                     "-o", str(tmp_path / "new" / "out")])
    assert code == 2
    assert "w:" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("argv, parameter, allowed", [
    case(["prim", "unitarray", "--units", "0"], "units:", "from 1 to 127"),
    case(["prim", "swpair", "--w", "2x"], "--w", "not a number"),
])
def test_process_exit_status(tmp_path, argv, parameter, allowed):
    run = subprocess.run([sys.executable, "-m", "pocsteer.cli", *argv, "-o", str(tmp_path / "out")],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 2, run.stderr
    assert parameter in run.stderr
    assert allowed in run.stderr
    assert "Traceback" not in run.stderr
    assert list(tmp_path.iterdir()) == []


# ---------------------------------------------------------------------------
# Existing output folder
# ---------------------------------------------------------------------------

def test_runs_keep_other_files(tmp_path, home):
    runs = tmp_path / "runs"
    out = runs / "out"
    out.mkdir(parents=True)
    (out / "keep.txt").write_text("keep\n")

    # Refused run
    assert cli.main(["prim", "ring", "--kind", "moat", "-o", str(out)]) == 2
    assert [item.name for item in out.iterdir()] == ["keep.txt"]
    assert list(runs.iterdir()) == [out]

    # Good run into the same folder
    assert cli.main(["prim", "ring", "-o", str(out)]) == 0
    assert {item.name for item in out.iterdir()} == RING_VIEWS | {"keep.txt"}
    assert (out / "keep.txt").read_text() == "keep\n"
    assert list(runs.iterdir()) == [out]


# ---------------------------------------------------------------------------
# Registry
# ---------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent


def test_command_choices_follow_the_registry():
    parser = cli.build_parser()
    [groups] = [action for action in parser._actions if isinstance(action, argparse._SubParsersAction)]
    [primitives] = [action for action in groups.choices["prim"]._actions
                    if isinstance(action, argparse._SubParsersAction)]
    assert list(primitives.choices) == [primitive.command for primitive in prims.PRIMITIVES]
    for primitive in prims.PRIMITIVES:
        options = {option for action in primitives.choices[primitive.command]._actions
                   for option in action.option_strings if option.startswith("--")}
        assert options == {f"--{item.name.replace('_', '-')}" for item in primitive.parameters()} | {"--help", "--output"}
        assert getattr(prims, primitive.function_name).__signature__ == primitive.call_signature()


def test_signoff_cells_follow_the_registry():
    configuration = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    assert configuration["library"]["cells"] == list(prims.cells())


def test_makefile_names_no_cell():
    lines = (ROOT / "Makefile").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.lstrip().startswith("#"))
    named = [name for name in prims.cells() if re.search(rf"\b{name}\b", text)]
    assert named == []


def test_rings_list_every_ringed_cell(capsys):
    assert cli.main(["cells", "--rings"]) == 0
    lines = capsys.readouterr().out.splitlines()
    expected = [f"{name} {cell.ring_kind} {cell.spacing:g}" for name, cell in prims.cells().items() if cell.ring_kind]
    assert lines == expected
    assert len(lines) == 9


def test_cells_need_a_folder(capsys):
    assert cli.main(["cells"]) == 2
    assert "-o/--output" in capsys.readouterr().err


def test_cells_refuse_an_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["cells", "-o", ""]) == 2
    assert capsys.readouterr().err.startswith("pocsteer: output:")
    assert list(tmp_path.iterdir()) == []


def test_bench_decks_start_with_a_title():
    for deck in (ROOT / "benches").glob("*.sp"):
        first = deck.read_text().splitlines()[0]
        assert first.strip() and not first.startswith("*"), deck.name


@pytest.mark.parametrize("block", ["prims", "dac5"])
def test_design_look_leaves_the_signoff_report(block):
    # A design look simulates into build/look, never over build/signoff,
    # whose report the datasheets read
    run = subprocess.run(["make", "-n", "signoff", f"BLOCK={block}", "CORNER=mos_ss"], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    simulations = [line for line in run.stdout.splitlines() if "signoff " in line]
    assert simulations and all("signoff sim " in line and "--out build/look/" in line for line in simulations)
