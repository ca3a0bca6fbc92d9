# ============================================================================
# test_schematic.py    xschem writer and netlister tests
# ============================================================================

import os

import pytest

from pocsteer.schematic import Schematic, SchematicError, check_cells, check_netlist, netlist, trim_netlist


def subckt(path):
    lines = path.read_text().splitlines()
    block = lines[[line.startswith(".subckt ") for line in lines].index(True):]
    assert block[-1] == ".ends"
    devices = {line.split()[0]: line.split() for line in block[1:-1] if not line.startswith("*")}
    outside = [line for line in lines if line not in block and not line.startswith("*")]
    return block[0].split(), devices, outside


def diffpair():
    cell = Schematic("diffpair")
    for name, direction in [("INP", "in"), ("INN", "in"), ("OUTP", "out"),
                            ("OUTN", "out"), ("TAIL", "inout"), ("VSS", "inout")]:
        cell.port(name, direction)
    cell.mos("M1", "sg13_lv_nmos", "OUTN", "INP", "TAIL", "VSS", 2.0, 0.13, ng=2)
    cell.mos("M2", "sg13_lv_nmos", "OUTP", "INN", "TAIL", "VSS", 1.5, 0.26, ng=3)
    return cell


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------


def test_diffpair_netlist(tmp_path, home):
    paths = diffpair().write(tmp_path / "cell")
    assert paths["sym"].read_text().count("B 5 ") == 6
    out = netlist(paths["sch"], tmp_path / "net" / "diffpair.spice")

    header, devices, outside = subckt(out)
    assert header == [".subckt", "diffpair", "INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"]
    assert devices == {
        "XM1": ["XM1", "OUTN", "INP", "TAIL", "VSS", "sg13_lv_nmos", "w=2u", "l=0.13u", "ng=2", "m=1"],
        "XM2": ["XM2", "OUTP", "INN", "TAIL", "VSS", "sg13_lv_nmos", "w=1.5u", "l=0.26u", "ng=3", "m=1"],
    }
    assert outside == []
    assert (home / ".xschem").is_dir()


def test_port_order_follows_calls(tmp_path, home):
    cell = Schematic("order")
    for name in ["VSS", "OUT", "IN"]:
        cell.port(name)
    cell.mos("M1", "sg13_hv_pmos", "OUT", "IN", "VSS", "VSS", 0.3, 0.45)
    out = netlist(cell.write(tmp_path)["sch"], tmp_path / "order.spice")
    header, devices, _ = subckt(out)
    assert header[2:] == ["VSS", "OUT", "IN"]
    assert devices["XM1"][5:] == ["sg13_hv_pmos", "w=0.3u", "l=0.45u", "ng=1", "m=1"]


def test_rppd_netlist(tmp_path, home):
    cell = Schematic("divider")
    for name in ["TOP", "MID", "VSS"]:
        cell.port(name)
    cell.resistor("R1", "rppd", "TOP", "MID", 0.5, 2.0, segments=3, body="VSS")
    cell.resistor("R2", "rppd", "MID", "VSS", 1.0, 0.8, body="VSS")
    out = netlist(cell.write(tmp_path)["sch"], tmp_path / "divider.spice")
    _, devices, _ = subckt(out)
    assert devices == {
        "XR1": ["XR1", "TOP", "MID", "VSS", "rppd", "w=0.5e-6", "l=2e-6", "m=1", "b=2"],
        "XR2": ["XR2", "MID", "VSS", "VSS", "rppd", "w=1e-6", "l=0.8e-6", "m=1", "b=0"],
    }


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------


def test_missing_schematic_raises(tmp_path, home):
    with pytest.raises(SchematicError, match="missing"):
        netlist(tmp_path / "absent.sch", tmp_path / "absent.spice")


def test_missing_symbol_raises(tmp_path, home):
    paths = diffpair().write(tmp_path)
    text = paths["sch"].read_text().replace("sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/nokit_nmos.sym", 1)
    paths["sch"].write_text(text)
    with pytest.raises(SchematicError, match="exited"):
        netlist(paths["sch"], tmp_path / "diffpair.spice")


def test_netlist_without_home(tmp_path):
    sch = diffpair().write(tmp_path)["sch"]
    out = netlist(sch, tmp_path / "diffpair.spice", env={"PATH": os.environ["PATH"]})
    assert set(subckt(out)[1]) == {"XM1", "XM2"}


def test_missing_xschem_raises(tmp_path):
    sch = diffpair().write(tmp_path)["sch"]
    with pytest.raises(SchematicError, match="did not run"):
        netlist(sch, tmp_path / "diffpair.spice", env={"PATH": str(tmp_path)})


def test_garbled_schematic_raises(tmp_path, home):
    sch = tmp_path / "garbled.sch"
    sch.write_text("this is no schematic\n")
    with pytest.raises(SchematicError, match="no xschem schematic"):
        netlist(sch, tmp_path / "garbled.spice")
    sch.write_text("v {xschem version=3.4.7 file_version=1.2}\nC {sg13g2_pr/sg13_lv_nmos.sym 0 0 {name=\n")
    with pytest.raises(SchematicError, match="ports"):
        netlist(sch, tmp_path / "garbled.spice")


def test_unknown_model_raises():
    cell = Schematic("bad")
    with pytest.raises(SchematicError, match="model='nokit_nmos'"):
        cell.mos("M1", "nokit_nmos", "D", "G", "S", "B", 1.0, 0.13)
    with pytest.raises(SchematicError, match="model='rppd'"):
        cell.mos("M1", "rppd", "D", "G", "S", "B", 1.0, 0.13)
    with pytest.raises(SchematicError, match="model='sg13_lv_nmos'"):
        cell.resistor("R1", "sg13_lv_nmos", "A", "B", 1.0, 1.0)


def test_repeated_names_raise():
    cell = Schematic("twice")
    cell.port("A")
    with pytest.raises(SchematicError, match="port A"):
        cell.port("A", "in")
    cell.mos("M1", "sg13_lv_nmos", "A", "A", "A", "A", 1.0, 0.13)
    with pytest.raises(SchematicError, match="device M1"):
        cell.mos("M1", "sg13_lv_nmos", "A", "A", "A", "A", 1.0, 0.13)


def test_bad_values_raise():
    cell = Schematic("values")
    with pytest.raises(SchematicError, match="direction"):
        cell.port("A", "bidir")
    with pytest.raises(SchematicError, match="ng"):
        cell.mos("M1", "sg13_lv_nmos", "D", "G", "S", "B", 1.0, 0.13, ng=0)
    with pytest.raises(SchematicError, match="positive"):
        cell.mos("M1", "sg13_lv_nmos", "D", "G", "S", "B", 0.0, 0.13)
    with pytest.raises(SchematicError, match="net"):
        cell.mos("M1", "sg13_lv_nmos", "D 1", "G", "S", "B", 1.0, 0.13)
    with pytest.raises(SchematicError, match="m must be 1"):
        cell.resistor("R1", "rppd", "A", "B", 1.0, 1.0, m=2)
    with pytest.raises(SchematicError, match="no parameter ng"):
        cell.resistor("R1", "rppd", "A", "B", 1.0, 1.0, ng=2)
    with pytest.raises(SchematicError, match="segments"):
        cell.resistor("R1", "rppd", "A", "B", 1.0, 1.0, segments=0)
    with pytest.raises(SchematicError, match="port"):
        cell.write("unused")


def test_no_m_above_one(tmp_path):
    cell = diffpair()
    cell.resistor("R1", "rppd", "OUTP", "OUTN", 1.0, 1.0, m=1)
    text = cell.write(tmp_path)["sch"].read_text()
    assert "m=1" in text
    assert not [line for line in text.splitlines() if line.startswith("m=") and line != "m=1"]


# ---------------------------------------------------------------------------
# Netlist text
# ---------------------------------------------------------------------------

NETLIST = """** sch_path: diffpair.sch
.include models.lib
.subckt diffpair INP INN OUTP OUTN TAIL VSS
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=2
+ m=1
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=1.5u l=0.26u ng=3 m=1
.ends
.end
"""


def test_trim_keeps_block_and_comments():
    kept, block = trim_netlist(NETLIST, "diffpair", "text")
    assert kept[0] == "** sch_path: diffpair.sch"
    assert kept[1].startswith(".subckt diffpair") and kept[-1] == ".ends"
    assert "XM1 OUTN INP TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1" in block
    assert ".include models.lib" not in kept and ".end" not in kept


def test_trim_refuses_broken_blocks():
    with pytest.raises(SchematicError, match="no single .subckt diffpair"):
        trim_netlist(NETLIST.replace(".ends\n", ""), "diffpair", "text")
    with pytest.raises(SchematicError, match="no single .subckt other"):
        trim_netlist(NETLIST, "other", "text")
    with pytest.raises(SchematicError, match="no single"):
        trim_netlist(NETLIST + NETLIST, "diffpair", "text")


def test_check_finds_changed_devices(tmp_path):
    sch = diffpair().write(tmp_path)["sch"]
    _, block = trim_netlist(NETLIST, "diffpair", "text")
    check_netlist(sch, block)
    for old, new in [("w=2u", "w=2.5u"), ("l=0.26u", "l=0.13u"), ("ng=3", "ng=1"),
                     ("sg13_lv_nmos w=2u", "sg13_hv_nmos w=2u"), ("XM2", "XM9")]:
        changed = [line.replace(old, new) for line in block]
        with pytest.raises(SchematicError, match="differs"):
            check_netlist(sch, changed)


def test_check_finds_changed_ports(tmp_path):
    sch = diffpair().write(tmp_path)["sch"]
    _, block = trim_netlist(NETLIST, "diffpair", "text")
    for header in [".subckt diffpair INN INP OUTP OUTN TAIL VSS", ".subckt diffpair INP INN OUTP OUTN TAIL"]:
        with pytest.raises(SchematicError, match="ports"):
            check_netlist(sch, [header] + block[1:])


# ---------------------------------------------------------------------------
# Instances of own cells
# ---------------------------------------------------------------------------


def stage():
    """Two diff pairs in series, each an instance of the same cell."""
    pair = diffpair()
    cell = Schematic("stage")
    for name, direction in [("INP", "in"), ("INN", "in"), ("OUTP", "out"), ("OUTN", "out"), ("VSS", "inout")]:
        cell.port(name, direction)
    cell.instance("x1", pair, {"INP": "INP", "INN": "INN", "OUTP": "MP", "OUTN": "MN", "TAIL": "T1", "VSS": "VSS"})
    cell.instance("x2", pair, {"INP": "MP", "INN": "MN", "OUTP": "OUTP", "OUTN": "OUTN", "TAIL": "T2",
                               "VSS": "VSS"})
    cell.mos("MT1", "sg13_lv_nmos", "T1", "INP", "VSS", "VSS", 1.0, 0.13)
    cell.mos("MT2", "sg13_lv_nmos", "T2", "INP", "VSS", "VSS", 1.0, 0.13)
    return cell


def test_instances_netlist_with_their_cell(tmp_path, home):
    folder = tmp_path / "cell"
    paths = stage().write(folder)
    assert sorted(path.name for path in folder.iterdir()) == ["diffpair.sch", "diffpair.sym",
                                                              "stage.sch", "stage.sym"]
    out = netlist(paths["sch"], folder / "stage.spice")
    lines = [line.split() for line in out.read_text().splitlines() if line and not line.startswith("*")]
    assert [words[1] for words in lines if words[0] == ".subckt"] == ["stage", "diffpair"]
    instances = {words[0]: words for words in lines if words[0] in ("x1", "x2")}
    assert instances["x1"] == ["x1", "INP", "INN", "MP", "MN", "T1", "VSS", "diffpair"]
    assert instances["x2"] == ["x2", "MP", "MN", "OUTP", "OUTN", "T2", "VSS", "diffpair"]


def test_instance_refusals():
    pair = diffpair()
    cell = Schematic("stage")
    nets = {port: port for port, _ in pair.ports}
    with pytest.raises(SchematicError, match="ports VSS not joined"):
        cell.instance("x1", pair, {key: value for key, value in nets.items() if key != "VSS"})
    with pytest.raises(SchematicError, match="has no port BULK"):
        cell.instance("x1", pair, {**nets, "BULK": "VSS"})
    with pytest.raises(SchematicError, match="must start with x"):
        cell.instance("m1", pair, nets)
    with pytest.raises(SchematicError, match="no cell of the schematic writer"):
        cell.instance("x1", "diffpair", nets)
    with pytest.raises(SchematicError, match="cannot hold itself"):
        pair.instance("x1", pair, nets)
    cell.instance("x1", pair, nets)
    with pytest.raises(SchematicError, match="device X1 is given twice"):
        cell.instance("X1", pair, nets)


def test_two_cells_of_one_name_are_refused(tmp_path):
    cell = Schematic("stage")
    cell.port("VSS")
    first, second = diffpair(), diffpair()
    second.mos("M3", "sg13_lv_nmos", "VSS", "VSS", "VSS", "VSS", 1.0, 0.13)
    cell.instance("x1", first, {port: "VSS" for port, _ in first.ports})
    cell.instance("x2", second, {port: "VSS" for port, _ in second.ports})
    with pytest.raises(SchematicError, match="two different cells are named diffpair"):
        cell.write(tmp_path)


def test_check_finds_changed_instances(tmp_path, home):
    paths = stage().write(tmp_path)
    out = netlist(paths["sch"], tmp_path / "stage.spice")
    _, block = trim_netlist(out.read_text(), "stage", "text")
    check_netlist(paths["sch"], block)
    for old, new in [(" T2 VSS diffpair", " VSS diffpair"), ("T2 VSS diffpair", "T2 VSS other"), ("x2 ", "x9 ")]:
        changed = [line.replace(old, new) for line in block]
        with pytest.raises(SchematicError, match="instance x2 of diffpair"):
            check_netlist(paths["sch"], changed)


def test_inner_cells_are_checked_against_their_schematic(tmp_path, home):
    paths = stage().write(tmp_path)
    text = netlist(paths["sch"], tmp_path / "stage.spice").read_text()
    check_cells(paths["sch"], text, "text")
    with pytest.raises(SchematicError, match=r"M2 \(sg13_lv_nmos w=1.5u .* differs"):
        check_cells(paths["sch"], text.replace("w=1.5u", "w=1.7u"), "text")
    with pytest.raises(SchematicError, match="no single .subckt diffpair"):
        check_cells(paths["sch"], text.replace(".subckt diffpair", ".subckt other"), "text")
