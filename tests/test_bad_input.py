# ============================================================================
# test_bad_input.py    refusals of the command and the Python calls
# ============================================================================

import hashlib
import math
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from pocsteer import cli, prims
from pocsteer.prims import ParameterError
from pocsteer.prims.base import allowed, show

ROOT = Path(__file__).resolve().parent.parent


def snapshot(folder):
    """Every path under folder with its kind, bytes and modification time."""
    state = {}
    for path in sorted(Path(folder).rglob("*")):
        if path.is_symlink():
            state[path] = ("link", os.readlink(path))
        elif path.is_dir():
            state[path] = ("dir", path.stat().st_mtime_ns)
        else:
            state[path] = ("file", hashlib.sha1(path.read_bytes()).hexdigest(), path.stat().st_mtime_ns)
    return state


@pytest.fixture
def sandbox(tmp_path, monkeypatch, home):
    """A working folder with a file and a view-named folder already in it."""
    work = tmp_path / "work"
    (work / "old" / "ring.gds").mkdir(parents=True)
    (work / "old" / "ring.gds" / "inner.txt").write_text("inner\n")
    (work / "old" / "keep.txt").write_text("keep\n")
    (work / "file.txt").write_text("a file\n")
    monkeypatch.chdir(work)
    return work


def refused(sandbox, capsys, argv, parameter, piece):
    """Run the command in the sandbox and hold it to the refusal contract."""
    before = snapshot(sandbox.parent)
    code = cli.main(argv)
    error = capsys.readouterr().err
    assert code == 2, error
    lines = error.strip().splitlines()
    assert len(lines) == 1, error
    assert lines[0].startswith(f"pocsteer: {parameter}"), error
    assert piece in lines[0], error
    assert snapshot(sandbox.parent) == before
    return lines[0]


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("argv, parameter, piece", [
    (["prim", "unitarray", "--w", "1e7"], "w:", "0.15 to 200 um"),
    (["prim", "unitarray", "--w", "200.005"], "w:", "0.15 to 200 um"),
    (["prim", "unitarray", "--w", "1e400"], "argument --w:", "not a finite number, it must be 0.15 to 200 um"),
    (["prim", "unitarray", "--l", "1e400"], "argument --l:", "not a finite number, it must be 0.45 to 20 um"),
    (["prim", "ring", "--width", "1e400"], "argument --width:", "not a finite number, it must be 0.46 to 10 um"),
    (["prim", "swpair", "--w", "-1e400"], "argument --w:", "not a finite number, it must be 0.15 to 200 um"),
    (["prim", "unitarray", "--w", "-2u"], "w:", "0.15 to 200 um"),
    (["prim", "unitarray", "--l", "-2"], "l:", "0.45 to 20 um"),
    (["prim", "unitarray", "--units", "1000000"], "units:", "from 1 to 127"),
    (["prim", "unitarray", "--units", "128"], "units:", "from 1 to 127"),
    (["prim", "unitarray", "--units", "-3"], "units:", "from 1 to 127"),
    (["prim", "swpair", "--fingers", "3"], "fingers:", "from 4 to 64"),
    (["prim", "loads", "--value", "0"], "value:", "1 to 5000 ohm"),
    (["prim", "loads", "--value", "-50"], "value:", "1 to 5000 ohm"),
    (["prim", "loads", "--value", "fifty"], "argument --value:", "not a number, it must be 1 to 5000 ohm"),
    (["prim", "loads", "--value", "1e400"], "argument --value:", "not a finite number, it must be 1 to 5000 ohm"),
    (["prim", "loads", "--value", "20"], "value:", "below the 0.5 um of Rppd.e"),
    (["prim", "loads", "--segments", "many"], "argument --segments:", "not a whole number"),
    (["prim", "loads", "--segments", "0"], "segments:", "from 1 to 16"),
    (["prim", "loads", "--w", "0.45u"], "w:", "0.5 to 20 um"),
], ids=lambda value: " ".join(value) if isinstance(value, list) else None)
def test_size_is_refused(sandbox, capsys, argv, parameter, piece):
    refused(sandbox, capsys, [*argv, "-o", "out"], parameter, piece)


def test_command_refusal_speaks_of_um(sandbox, capsys):
    line = refused(sandbox, capsys, ["prim", "unitarray", "--w", "1e7", "-o", "out"], "w:", "1e+07 um")
    assert "metres" not in line


def test_large_width_is_refused_at_once(sandbox):
    # The run that hung for ten minutes must end quickly in a child process
    run = subprocess.run([sys.executable, "-m", "pocsteer.cli", "prim", "unitarray", "--w", "1e7", "-o", "X"],
                         cwd=sandbox, capture_output=True, text=True, timeout=120)
    assert run.returncode == 2
    assert run.stderr.startswith("pocsteer: w:")
    assert "Traceback" not in run.stderr
    assert not (sandbox / "X").exists()


def test_groups_that_cannot_be_placed_name_groups(sandbox, capsys):
    refused(sandbox, capsys, ["prim", "unitarray", "--units", "6", "--groups", "1,1,1,1,1,1", "-o", "out"],
            "groups:", "at most four one-unit groups")


def test_four_single_groups_build(sandbox, capsys):
    # Formerly refused with a message that named a group; the four sites
    # around the centre now take four one-unit groups.
    assert cli.main(["prim", "unitarray", "--units", "4", "--groups", "1,1,1,1", "-o", "out"]) == 0
    assert (sandbox / "out" / "cs4.gds").is_file()


# ---------------------------------------------------------------------------
# Output folder
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("output, piece", [
    ("file.txt", "is a file"),
    ("file.txt/inner", "is a file"),
    ("/proc/pocsteer", "cannot"),
    ("", "empty path"),
    ("  ", "empty path"),
    ("old", "not a plain file"),
], ids=["file", "below a file", "proc", "empty", "blank", "view-named folder"])
def test_output_is_refused(sandbox, capsys, output, piece):
    refused(sandbox, capsys, ["prim", "ring", "-o", output], "output:", piece)
    assert (sandbox / "old" / "ring.gds" / "inner.txt").read_text() == "inner\n"


def test_output_refusal_in_a_child(sandbox):
    run = subprocess.run([sys.executable, "-m", "pocsteer.cli", "prim", "ring", "-o", "file.txt"],
                         cwd=sandbox, capture_output=True, text=True, timeout=120)
    assert run.returncode == 2
    assert run.stderr.startswith("pocsteer: output:")
    assert "Traceback" not in run.stderr


def test_output_below_a_new_folder_is_made(sandbox):
    assert cli.main(["prim", "ring", "-o", "new/deeper/ring"]) == 0
    assert (sandbox / "new" / "deeper" / "ring" / "ring.gds").is_file()
    assert [item.name for item in (sandbox / "new" / "deeper").iterdir()] == ["ring"]


# ---------------------------------------------------------------------------
# Python calls
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("options, parameter, piece", [
    ({"w": 48}, "w:", "0.15 to 200 um"),
    ({"w": 200.005e-6}, "w:", "0.15 to 200 um"),
    ({"w": None}, "w:", "not a finite length in metres"),
    ({"w": math.nan}, "w:", "not a finite length in metres"),
    ({"w": "48u"}, "w:", "not a finite length in metres"),
    ({"w": True}, "w:", "not a finite length in metres"),
    ({"l": math.inf}, "l:", "not a finite length in metres"),
    ({"groups": []}, "groups:", "empty"),
    ({"groups": "8,8,8,4,2,1"}, "groups:", "not a list of counts"),
    ({"groups": [8, 8, 8, 4, 2, 1.0]}, "groups:", "counts from 1 to 127"),
    ({"groups": [8, 8, 8, 4, 2, 0, 1]}, "groups:", "counts from 1 to 127"),
    ({"units": 31.0}, "units:", "not whole"),
    ({"pattern": None}, "pattern:", "one of centroid, row"),
    ({"name": "x" * 65}, "name:", "at most 64 characters"),
], ids=lambda value: str(value)[:40] if isinstance(value, dict) else None)
def test_bad_unit_array_call(options, parameter, piece):
    with pytest.raises(ParameterError) as caught:
        prims.unit_array(**{"units": 31, **options})
    assert str(caught.value).startswith(parameter)
    assert piece in str(caught.value)


@pytest.mark.parametrize("function, options, parameter", [
    (prims.switch_pair, {"w": math.nan}, "w:"),
    (prims.switch_pair, {"fingers": 3}, "fingers:"),
    (prims.switch_pair, {"w": 132.04e-6, "fingers": 4}, "w:"),
    (prims.switch_pair, {"w": 0.92e-6, "l": 0.45e-6, "fingers": 4, "flavour": "hv"}, "w:"),
    (prims.unit_array, {"w": 48e-6, "fingers": 15}, "w:"),
    (prims.unit_array, {"w": 77.02e-6, "fingers": 2}, "w:"),
    (prims.unit_array, {"units": 127, "spacing": 0.945e-6}, "spacing:"),
    (prims.ring, {"width": None}, "width:"),
    (prims.ring, {"spacing": math.inf}, "spacing:"),
    (prims.ring, {"kind": ["ptap"]}, "kind:"),
], ids=str)
def test_bad_call_is_refused_before_write(function, options, parameter):
    with pytest.raises(ParameterError, match=f"^{parameter}"):
        function(**options)


@pytest.mark.parametrize("function, options", [
    (prims.unit_array, {"w": 45.92e-6, "fingers": 14}),
    (prims.unit_array, {"w": 77e-6, "fingers": 2}),
    (prims.unit_array, {"units": 127, "spacing": 0.95e-6}),
    (prims.switch_pair, {"w": 132e-6, "fingers": 4}),
    (prims.switch_pair, {"w": 0.96e-6, "l": 0.45e-6, "fingers": 4, "flavour": "hv"}),
], ids=str)
def test_dependent_limits_stand_at_the_limit(function, options):
    function(**options)


def test_a_length_in_um_given_as_metres_gets_a_hint():
    with pytest.raises(ParameterError, match=r"^w: 48 m is above the range, .*Python lengths are in metres"):
        prims.unit_array(31, w=48)


@pytest.mark.parametrize("function, options, parameter", [
    (prims.unit_array, {"l": 2.005e-6}, "l:"),
    (prims.unit_array, {"w": 48.04e-6, "fingers": 8}, "w:"),
    (prims.switch_pair, {"l": 0.135e-6}, "l:"),
    (prims.switch_pair, {"w": 2.02e-6, "fingers": 4}, "w:"),
    (prims.cascode_mirror, {"l": 0.455e-6}, "l:"),
    (prims.cascode_mirror, {"cascode_l": 0.495e-6}, "cascode_l:"),
    (prims.cascode_mirror, {"w": 1.505e-6}, "w:"),
    (prims.cascode_mirror, {"cascode_w": 0.6026e-6}, "cascode_w:"),
], ids=str)
def test_gate_sizes_off_the_grid_are_refused(function, options, parameter):
    # Magic draws gates on the 10 nm grid, so these would differ from the
    # schematic in LVS (a probe found l 0.455 um and w 0.305 um failing)
    with pytest.raises(ParameterError, match=f"^{parameter} .*10 nm grid"):
        function(**options)


@pytest.mark.parametrize("function, options", [
    (prims.unit_array, {"l": 2.01e-6}),
    (prims.unit_array, {"w": 48.08e-6, "fingers": 8}),
    (prims.switch_pair, {"l": 0.14e-6}),
    (prims.cascode_mirror, {"l": 0.46e-6, "cascode_l": 0.5e-6, "w": 1.51e-6, "cascode_w": 0.61e-6}),
], ids=str)
def test_gate_sizes_on_the_grid_stand(function, options):
    function(**options)


def test_lengths_are_metres():
    array = prims.unit_array(31, w=32e-6, l=1e-6)
    assert (array.w, array.l) == (32.0, 1.0)
    assert prims.switch_pair(40e-6, 0.13e-6, 16).w == 40.0


# ---------------------------------------------------------------------------
# Every bound, at it and just past it
# ---------------------------------------------------------------------------

# Parameters that let a value at a bound stand, where other checks bear on it
COMPANIONS = {
    ("unitarray", "fingers"): {"w": 120.0},
    ("swpair", "fingers"): {"w": 19.2},
    ("swpair", "w"): {"fingers": 40},
    ("swpair", "l"): {"flavour": "hv"},
    ("loads", "value"): {"segments": 1},
}


def bounded():
    for primitive in prims.PRIMITIVES:
        for item in primitive.parameters():
            meta = item.metadata
            if meta["kind"] in ("length", "count", "resistance"):
                yield pytest.param(primitive, item.name, meta, id=f"{primitive.command}-{item.name}")


@pytest.mark.parametrize("primitive, name, meta", list(bounded()))
def test_upper_bound(primitive, name, meta):
    companions = COMPANIONS.get((primitive.command, name), {})
    step = 1 if meta["kind"] == "count" else 0.005
    primitive(**{**companions, name: meta["most"]})
    with pytest.raises(ParameterError, match=f"^{name}: .*above"):
        primitive(**{**companions, name: meta["most"] + step})


@pytest.mark.parametrize("primitive, name, meta", list(bounded()))
def test_lower_bound(primitive, name, meta):
    step = 1 if meta["kind"] == "count" else 0.005
    with pytest.raises(ParameterError, match=f"^{name}: .*below"):
        primitive(**{name: meta["least"] - step})


SECTIONS = {"unitarray": "1 Unit current-source array", "swpair": "2 Differential switch pair",
            "mirror": "3 Cascode mirror", "loads": "4 rppd load resistors",
            "ring": "5 Guard ring and the enclosure check"}
UNITS = {"length": " um", "resistance": " ohm"}


def datasheet_section(heading):
    """The text of a numbered section, from whichever datasheet holds it."""
    for path in sorted((ROOT / "doc").glob("*.rst")):
        text = path.read_text()
        if f"{heading}\n===" not in text:
            continue
        start = text.index(f"{heading}\n===")
        following = [text.index(other) for other in SECTIONS.values() if other in text and text.index(other) > start]
        return text[start:min(following, default=len(text))]
    raise AssertionError(f"no datasheet holds the section {heading}")


@pytest.mark.parametrize("primitive, name, meta", list(bounded()))
def test_bounds_are_in_the_datasheet(primitive, name, meta):
    section = datasheet_section(SECTIONS[primitive.command])
    unit = UNITS.get(meta["kind"], "")
    assert f"{show(meta['least'])} to {show(meta['most'])}{unit}" in section


# ---------------------------------------------------------------------------
# Help
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("primitive", prims.PRIMITIVES, ids=lambda primitive: primitive.command)
def test_help_gives_unit_default_and_range(primitive, capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["prim", primitive.command, "--help"])
    assert stopped.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    text = text[text.index("options:"):]
    for item in primitive.parameters():
        entry = text[text.index(f"--{item.name.replace('_', '-')} "):].split(" --")[0]
        assert allowed(item.metadata) in entry
        if item.default is not None:
            unit = " um" if item.metadata["kind"] == "length" else ""
            assert f"default {show(item.default)}{unit}" in entry


# ---------------------------------------------------------------------------
# Device cache and stopped runs
# ---------------------------------------------------------------------------

def child_environment(tmp_path, **extra):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("POCSTEER_DEVICES", "XDG_CACHE_HOME")}
    home = tmp_path / "childhome"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment.update(HOME=str(home), PYTHONPATH=str(ROOT), **extra)
    return environment


def test_device_cache_is_not_in_the_working_folder(tmp_path):
    work = tmp_path / "elsewhere"
    work.mkdir()
    environment = child_environment(tmp_path)
    run = subprocess.run([sys.executable, "-m", "pocsteer.cli", "prim", "ring", "-o", str(tmp_path / "out")],
                         cwd=work, env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert list(work.iterdir()) == []
    cache = Path(environment["HOME"]) / ".cache" / "pocsteer" / "devices"
    assert list(cache.glob("*.gds"))


def test_device_cache_follows_xdg(tmp_path, monkeypatch):
    from pocsteer import devices

    monkeypatch.delenv("POCSTEER_DEVICES")
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "xdg"))
    assert devices.cache_dir() == tmp_path / "xdg" / "pocsteer" / "devices"
    monkeypatch.setenv("POCSTEER_DEVICES", "relative/devices")
    assert devices.cache_dir() == Path.cwd() / "relative" / "devices"


SLOW_XSCHEM = """#!/bin/sh
touch "$POCSTEER_TEST_MARK"
exec sleep 300
"""


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGHUP, signal.SIGINT], ids=lambda number: number.name)
def test_stopped_run_leaves_nothing(tmp_path, device_cache, number):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "xschem").write_text(SLOW_XSCHEM)
    (tools / "xschem").chmod(0o755)
    mark = tmp_path / "xschem-started"
    runs = tmp_path / "runs"
    runs.mkdir()
    environment = child_environment(tmp_path, POCSTEER_DEVICES=device_cache, POCSTEER_TEST_MARK=str(mark),
                                    PATH=f"{tools}:{os.environ['PATH']}")
    child = subprocess.Popen([sys.executable, "-m", "pocsteer.cli", "prim", "ring", "-o", str(runs / "a" / "ring")],
                             env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        for _ in range(1200):
            if mark.exists() or child.poll() is not None:
                break
            time.sleep(0.05)
        assert mark.exists(), "the netlist step was never reached"
        child.send_signal(number)
        _, error = child.communicate(timeout=60)
    finally:
        child.kill()
    assert child.returncode == 128 + number, error
    assert "Traceback" not in error
    assert list(runs.iterdir()) == []
