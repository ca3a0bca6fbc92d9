# ============================================================================
# test_dac5_cells.py    dac5's own cells and their registry
# ============================================================================

import re
import tomllib
from pathlib import Path

import pytest

from pocsteer import cli
from pocsteer import cells as dac5_cells

ROOT = Path(__file__).resolve().parent.parent


# ---------------------------------------------------------------------------
# Registry
# ---------------------------------------------------------------------------

def test_signoff_cells_follow_the_registry():
    configuration = tomllib.loads((ROOT / "signoff" / "dac5.toml").read_text())
    assert configuration["library"]["cells"] == list(dac5_cells.dac5())


def test_unknown_block_is_refused(tmp_path, capsys):
    assert cli.main(["cells", "--block", "noblock", "-o", str(tmp_path / "out")]) == 2
    assert "noblock" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_rings_of_the_dac5_cells(capsys):
    assert cli.main(["cells", "--block", "dac5", "--rings"]) == 0
    lines = [line.split() for line in capsys.readouterr().out.splitlines()]
    own = [name for name, cell in dac5_cells.dac5().items() if cell.ring_kind]
    assert [line[0] for line in lines[:-1]] == own
    assert all(len(line) == 3 for line in lines[:-1])
    assert "dac5_bias" in own

    # The array has no GDS of its own, so it is read from the block's.
    assert lines[-1] == ["cs31seg", "ptap", "1", "dac5"]


# ---------------------------------------------------------------------------
# Segment switches
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, units", [("dac5_sw8", 8), ("dac5_sw4", 4), ("dac5_sw2", 2), ("dac5_sw1", 1)])
def test_switches_scale_with_their_units(name, units):
    pair = dac5_cells.switch_pairs()[name]
    assert pair.w == pytest.approx(5.0 * units)
    assert pair.fingers == units
    assert pair.l == pytest.approx(0.13)
    assert pair.current_ma == pytest.approx(units * 3.2 / 31, abs=1e-4)


# ---------------------------------------------------------------------------
# Bias
# ---------------------------------------------------------------------------

def test_bias_draws_nothing_from_vddl():
    bias = dac5_cells.bias()
    touching = [(part.name, pin) for row in bias.rows for part in row.parts
                for pin, net in vars(part).items() if net == "VDDL"]
    assert touching == [("MSWREP", "g")]


def test_bias_labels_the_probed_nodes():
    deck = (ROOT / "benches" / "bias.sp").read_text() + (ROOT / "benches" / "bias_powerup.sp").read_text()
    probed = {name.upper() for name in re.findall(r"xbias\.(\w+)", deck)}
    assert probed <= set(dac5_cells.bias().labels)
