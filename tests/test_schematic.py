import re
import shutil

import pytest

from bomsen import schematic
from bomsen.kits import ROOT, KitError
from bomsen.schematic import SchematicError, read_sizes, write_sizes


@pytest.fixture
def cells(tmp_path):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    return tmp_path / "xschem" / "sky130"


@pytest.fixture
def xschem():
    assert shutil.which("xschem"), "xschem is not on the PATH"


def snapshot(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.glob("*.sch"))}


def deck_lines(sheet, output, within, **options):
    """Netlist lines with continuations joined and the path comments left out."""
    text = schematic.netlist(sheet, output, **options).read_text()
    paths = re.findall(r"^\*\* sch_path: (\S+)", text, re.M)
    assert paths and all(path.startswith(str(within)) for path in paths)
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif not line.startswith("**"):
            lines.append(line)
    return lines


def subckt(lines, name):
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    return lines[start:lines.index(".ends", start)]


# READING
def test_drawn_sizes():
    sizes = read_sizes()
    drawn = {"M1.W": 10, "M1.L": 0.15, "M1.mult": 26, "M2.mult": 143, "M3.W": 6, "R2.W": 5.73,
             "R2.mult": 6, "R1.W": 5.73, "R1.L": 20, "R1.count": 8, "C1.MF": 26, "CDEC.MF": 40,
             "gm.MA.L": 4, "gm.MKPB.mult": 31, "gm.RB.L": 63.32, "cas_stack.MC1.W": 1.5, "cas_stack.RF.L": 20}
    assert {name: sizes[name] for name in drawn} == pytest.approx(drawn)
    assert isinstance(sizes["M1.mult"], int) and isinstance(sizes["R1.count"], int)


def test_catalogue_matches_sizes():
    catalogue = schematic.instances()
    assert list(catalogue) == list(read_sizes())
    assert catalogue["M2.W"] == ("read_stage", "M2", "W")
    assert catalogue["gm.RB.mult"] == ("gm", "RB", "mult")
    assert catalogue["CCAS.MF"] == ("read_stage", "CCAS", "MF")
    assert catalogue["R1.count"] == ("read_stage", "R1", "count")


# WRITING
def test_unchanged_sizes_leave_files_alone(cells):
    before = snapshot(cells)
    write_sizes(read_sizes(cells), cells)
    assert snapshot(cells) == before


def test_number_format(cells):
    write_sizes({"M1.W": 5.73 * 2, "M1.L": 0.1 + 0.05, "gm.MA.W": 3.0, "M1.mult": 12.0}, cells)
    text = (cells / "read_stage.sch").read_text()
    assert "{name=M1\nL=0.15\nW=11.46\nnf=1\nmult=12\n" in text
    assert "{name=MA\nL=4\nW=3\n" in (cells / "gm.sch").read_text()


@pytest.mark.parametrize("name, value, cell, line", [
    ("M2.W", 12, "read_stage", "XM2 "),
    ("C2.MF", 36, "read_stage", "XC2 "),
    ("gm.MA.L", 5, "gm", "XMA "),
    ("cas_stack.RF.W", 0.69, "cas_stack", "XRF "),
])
def test_one_size_changes_one_line(xschem, cells, tmp_path, name, value, cell, line):
    before = deck_lines(cells / "read_stage.sch", tmp_path / "before.spice", tmp_path, top_is_subckt=True)
    write_sizes({name: value}, cells)
    after = deck_lines(cells / "read_stage.sch", tmp_path / "after.spice", tmp_path, top_is_subckt=True)
    assert len(after) == len(before)
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(changed) == 1
    assert after[changed[0]].startswith(line)
    assert f" {name.split('.')[-1]}={value} " in after[changed[0]] + " "
    assert after[changed[0]] in subckt(after, cell)


@pytest.mark.parametrize("count", [10, 6])
def test_chain_count_redraws_the_chain(xschem, cells, tmp_path, count):
    before = deck_lines(cells / "read_stage.sch", tmp_path / "before.spice", tmp_path, top_is_subckt=True)
    write_sizes({"R1.count": count}, cells)
    assert read_sizes(cells)["R1.count"] == count
    after = deck_lines(cells / "read_stage.sch", tmp_path / "after.spice", tmp_path, top_is_subckt=True)

    units = [line.split() for line in subckt(after, "read_stage") if line.startswith("XR1")]
    assert len(units) == count
    node = "VDD"
    for unit in units:
        assert unit[1] == node and unit[3] == "VSS" and unit[4] == "sky130_fd_pr__res_high_po"
        node = unit[2]
    assert node == "OUTP"
    assert len({unit[2] for unit in units}) == count

    # nothing else moves in the netlist
    assert [line for line in after if not line.startswith("XR1")] == \
        [line for line in before if not line.startswith("XR1")]


def test_chain_count_round_trip(cells):
    before = snapshot(cells)
    drawn = read_sizes(cells)
    for count in [11, 1, 5]:
        write_sizes({"R1.count": count, "R1.W": 4}, cells)
        assert read_sizes(cells)["R1.count"] == count
        assert read_sizes(cells)["R1.W"] == 4
    write_sizes({"R1.count": drawn["R1.count"], "R1.W": drawn["R1.W"]}, cells)
    assert snapshot(cells) == before


def test_bench_uses_copied_cells(xschem, tmp_path, cells):
    shutil.copytree(ROOT / "tb", tmp_path / "tb")
    write_sizes({"M2.W": 12}, cells)
    lines = deck_lines(tmp_path / "tb" / "sky130" / "op.sch", tmp_path / "op.spice", tmp_path)
    assert "xdut vdd 0 sense idac ibias outp outn read_stage" in lines
    assert any(line.startswith("XM2 ") and " W=12 " in line for line in subckt(lines, "read_stage"))


# FAILURES
@pytest.mark.parametrize("sizes, cause", [
    ({"M9.W": 1}, "unknown size M9.W"),
    ({"gm.MA.W": 2, "R1a.W": 2}, "unknown size R1a.W"),
    ({"M1.W": 0}, "M1.W: 0 is not above zero"),
    ({"gm.MA.L": -4}, "gm.MA.L: -4 is not above zero"),
    ({"M1.mult": 2.5}, "M1.mult: 2.5 is not a whole number"),
    ({"R1.count": 6.5}, "R1.count: 6.5 is not a whole number"),
    ({"R1.count": 0}, "R1.count: 0 is not above zero"),
    ({"M1.W": "10"}, "M1.W: '10' is not a number"),
])
def test_bad_size_fails(cells, sizes, cause):
    before = snapshot(cells)
    with pytest.raises(SchematicError, match=re.escape(cause)):
        write_sizes(sizes, cells)
    assert snapshot(cells) == before


@pytest.mark.parametrize("sheet, drawn, garbled, cause", [
    ("gm.sch", "name=MA\nL=4\nW=2\n", "name=MA\nL=4\nW=abc\n", "instance MA has W=abc, not a number"),
    ("gm.sch", "name=MA\nL=4\nW=2\n", "name=MA\nL=4\n", "instance MA has no W"),
    ("cas_stack.sch", "name=MC2\nL=1\n", "name=MC2\nL=0\n", "instance MC2 has L=0, not above zero"),
    ("read_stage.sch", "name=CCAS model=cap_mim_m3_1 W=30 L=30 MF=4 ", "name=CCAS model=cap_mim_m3_1 W=30 L=30 MF=2.5 ",
     "instance CCAS has MF=2.5, not a whole number"),
    ("read_stage.sch", "name=R1c\nW=5.73\nL=20", "name=R1c\nW=5.73\nL=25", "units of R1 differ in L"),
    ("read_stage.sch", "name=R1d\nW=5.73\nL=20\nmodel=res_high_po\nspiceprefix=X\nmult=1",
     "name=R1d\nW=5.73\nL=20\nmodel=res_high_po\nspiceprefix=X\nmult=2", "R1 unit R1d must have mult=1"),
])
def test_garbled_schematic_fails(cells, sheet, drawn, garbled, cause):
    path = cells / sheet
    text = path.read_text()
    assert text.count(drawn) == 1
    path.write_text(text.replace(drawn, garbled))
    with pytest.raises(SchematicError, match=re.escape(cause)):
        read_sizes(cells)
    with pytest.raises(SchematicError, match=re.escape(cause)):
        write_sizes({"M1.W": 11}, cells)


def test_missing_schematic_fails(cells):
    (cells / "cas_stack.sch").unlink()
    with pytest.raises(SchematicError, match="missing schematic .*cas_stack.sch"):
        read_sizes(cells)


def test_missing_symbol_fails_the_netlist(xschem, cells, tmp_path):
    path = cells / "read_stage.sch"
    path.write_text(path.read_text().replace("{sky130/gm.sym}", "{sky130/no_such_cell.sym}"))
    with pytest.raises(SchematicError, match="found no symbol"):
        schematic.netlist(path, tmp_path / "deck.spice")
    assert not (tmp_path / "deck.spice").exists()


def test_netlist_command_fails_on_a_missing_schematic(tmp_path, capsys):
    assert schematic.main([str(tmp_path / "none.sch"), str(tmp_path / "none.spice")]) == 1
    assert "missing schematic" in capsys.readouterr().err


# BENCH PARAMETERS
@pytest.fixture
def benches(tmp_path):
    shutil.copytree(ROOT / "tb" / "sky130", tmp_path / "tb")
    return tmp_path / "tb"


def test_bench_parameters_read_and_written(benches):
    assert schematic.read_bench_parameters(benches) == {"idac_set": "6.47917e-05", "nominal_n": "48"}
    schematic.write_bench_parameters({"idac_set": 4.16667e-05, "nominal_n": 72}, benches)
    assert schematic.read_bench_parameters(benches) == {"idac_set": "4.16667e-05", "nominal_n": "72"}
    # the programmed reference, the cascode bias and IBIAS still take the parameter
    text = (benches / "op.sch").read_text()
    assert "value=\"\\{idac_set\\}\"" in text and ".csparam nominal_n=\\{nominal_n\\}" in text


def test_benches_that_disagree_fail(benches):
    path = benches / "ac.sch"
    path.write_text(re.sub(r"\.param idac_set=\S+", ".param idac_set=60u", path.read_text(), count=1))
    with pytest.raises(SchematicError, match=r"the benches disagree on idac_set \(ac.sch 60u"):
        schematic.read_bench_parameters(benches)


@pytest.mark.parametrize("values, cause", [
    ({"idac_set": 0}, "not a number above zero"),
    ({"idac_set": "50u"}, "not a number above zero"),
    ({"nominal_n": 64.5}, "not a whole number"),
    ({"vdd": 1.8}, "unknown bench parameter vdd"),
])
def test_bad_bench_parameters_fail(benches, values, cause):
    with pytest.raises(SchematicError, match=cause):
        schematic.write_bench_parameters(values, benches)


def test_missing_bench_parameters_fail(tmp_path, benches):
    for path in benches.glob("*.sch"):
        path.write_text(re.sub(r" nominal_n=\d+", "", path.read_text()))
    with pytest.raises(SchematicError, match="sets nominal_n"):
        schematic.read_bench_parameters(benches)
    with pytest.raises(SchematicError, match="no bench schematics"):
        schematic.read_bench_parameters(tmp_path / "empty")


# SG13G2
@pytest.fixture
def sg13g2_cells(tmp_path):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem", dirs_exist_ok=True)
    return tmp_path / "xschem" / "sg13g2"


def sg13g2_read(folder):
    return read_sizes(folder, kit="sg13g2")


def netlist_value(line, key):
    match = re.search(rf" {key}=(\S+)", line + " ")
    assert match, f"no {key}= in {line}"
    return match.group(1)


def garbled(path, instance, key, value):
    """The schematic with one attribute line of one instance replaced."""
    text = path.read_text()
    pattern = re.compile(rf"(\{{name={instance}\n(?:[^}}\n]*\n)*?){key}=[^\n]*")
    assert len(pattern.findall(text)) == 1
    path.write_text(pattern.sub(lambda match: f"{match.group(1)}{key}={value}", text))


@pytest.mark.parametrize("text, value", [
    ("10u", 10), ("0.13u", 0.13), ("130n", 0.13), ("2.5e-6", 2.5), ("1e-5", 10), ("25u", 25), (".5u", 0.5)])
def test_lengths_with_a_suffix_read_in_um(text, value):
    assert schematic.length_um(text) == value


@pytest.mark.parametrize("text", ["abc", "10uu", "10 u", "u", "10x", ""])
def test_garbled_lengths_read_as_nothing(text):
    assert schematic.length_um(text) is None


@pytest.mark.parametrize("value, like, text", [
    (10, "4u", "10u"), (0.13, "0.3u", "0.13u"), (0.15, "130n", "150n"), (0.1 + 0.05, "1u", "0.15u"),
    (12.5, "1e-5", "12.5u")])
def test_lengths_written_in_the_notation_they_replace(value, like, text):
    assert schematic.length_text(value, like) == text


def test_sg13g2_sizes_are_the_netlists(xschem, sg13g2_cells, tmp_path):
    sizes = sg13g2_read(sg13g2_cells)
    assert set(sizes) == set(read_sizes())
    lines = deck_lines(sg13g2_cells / "read_stage.sch", tmp_path / "deck.spice", tmp_path, top_is_subckt=True)
    keys = {"W": "w", "L": "l", "nf": "ng", "mult": "m", "MF": "m"}
    for name, (cell, instance, prop) in schematic.instances(sg13g2_cells, kit="sg13g2").items():
        elements = [line for line in subckt(lines, cell)
                    if re.fullmatch(rf"X{instance}[a-z]*" if instance == "R1" else f"X{instance}", line.split()[0])]
        if prop == "count":
            assert len(elements) == sizes[name]
            continue
        assert elements, name
        for element in elements:
            text = netlist_value(element, keys[prop])
            if prop in ("W", "L"):
                assert schematic.length_um(text) == pytest.approx(sizes[name], rel=1e-12, abs=0), name
            else:
                assert int(text) == sizes[name] and isinstance(sizes[name], int), name


def test_sg13g2_unchanged_sizes_leave_files_alone(sg13g2_cells):
    before = snapshot(sg13g2_cells)
    write_sizes(sg13g2_read(sg13g2_cells), sg13g2_cells, kit="sg13g2")
    assert snapshot(sg13g2_cells) == before


def test_sg13g2_changed_sizes_read_back(sg13g2_cells):
    drawn = sg13g2_read(sg13g2_cells)
    changed = {"M2.W": 12.5, "M2.L": 0.35, "M1.nf": 2, "M1.mult": drawn["M1.mult"] + 3, "R2.mult": 12,
               "R2.L": 11.5, "C1.MF": 50, "gm.MA.L": 2.5, "gm.RB.L": 95.5, "cas_stack.RF.W": 0.75}
    write_sizes(changed, sg13g2_cells, kit="sg13g2")
    assert sg13g2_read(sg13g2_cells) == {**drawn, **changed}
    text = (sg13g2_cells / "read_stage.sch").read_text()
    assert "{name=M2\nl=0.35u\nw=12.5u\n" in text
    assert re.search(r"\{name=C1\nmodel=cap_cmim\nw=25u\nl=25u\nm=50\n", text)
    assert "{name=RF\nw=0.75u\n" in (sg13g2_cells / "cas_stack.sch").read_text()


def test_sg13g2_nanometre_lengths_stay_in_nanometres(sg13g2_cells):
    garbled(sg13g2_cells / "read_stage.sch", "M1", "l", "130n")
    assert sg13g2_read(sg13g2_cells)["M1.L"] == 0.13
    write_sizes({"M1.L": 0.15}, sg13g2_cells, kit="sg13g2")
    assert re.search(r"\{name=M1\nl=150n\n", (sg13g2_cells / "read_stage.sch").read_text())
    assert sg13g2_read(sg13g2_cells)["M1.L"] == 0.15


@pytest.mark.parametrize("sheet, instance, key, value, cause", [
    ("gm.sch", "MA", "w", "four", "instance MA has w=four, not a length"),
    ("gm.sch", "MA", "l", "2uu", "instance MA has l=2uu, not a length"),
    ("read_stage.sch", "M2", "w", "0u", "instance M2 has w=0u, not above zero"),
    ("read_stage.sch", "M2", "ng", "1.5", "instance M2 has ng=1.5, not a whole number"),
    ("read_stage.sch", "C2", "m", "x", "instance C2 has m=x, not a number"),
    ("cas_stack.sch", "RF", "l", "-20u", "instance RF has l=-20u, not above zero"),
    ("read_stage.sch", "R1c", "l", "12.345u", "units of R1 differ in L"),
    ("read_stage.sch", "R1d", "m", "2", "R1 unit R1d must have m=1"),
])
def test_sg13g2_garbled_value_fails(sg13g2_cells, sheet, instance, key, value, cause):
    garbled(sg13g2_cells / sheet, instance, key, value)
    before = snapshot(sg13g2_cells)
    with pytest.raises(SchematicError, match=re.escape(cause)):
        write_sizes({"M2.W": 11}, sg13g2_cells, kit="sg13g2")
    assert snapshot(sg13g2_cells) == before


@pytest.mark.parametrize("count", [11, 3])
def test_sg13g2_chain_count_redraws_the_chain(xschem, sg13g2_cells, tmp_path, count):
    before = deck_lines(sg13g2_cells / "read_stage.sch", tmp_path / "before.spice", tmp_path, top_is_subckt=True)
    write_sizes({"R1.count": count}, sg13g2_cells, kit="sg13g2")
    assert sg13g2_read(sg13g2_cells)["R1.count"] == count
    text = (sg13g2_cells / "read_stage.sch").read_text()
    assert "lab=VSS" not in "".join(line for line in text.splitlines() if line.startswith("C {devices/lab_pin.sym} 440 "))
    after = deck_lines(sg13g2_cells / "read_stage.sch", tmp_path / "after.spice", tmp_path, top_is_subckt=True)

    units = [line.split() for line in subckt(after, "read_stage") if line.startswith("XR1")]
    assert len(units) == count
    node = "VDD"
    for unit in units:
        assert unit[2] == node and unit[3] == "VSS" and unit[4] == "rppd"
        node = unit[1]
    assert node == "OUTP"
    assert len({unit[1] for unit in units}) == count
    assert [line for line in after if not line.startswith("XR1")] == \
        [line for line in before if not line.startswith("XR1")]


def test_sg13g2_chain_count_round_trip(sg13g2_cells):
    # The drawn chain's labels are numbered with gaps, where SKY130 has its body labels,
    # so the redrawn chain takes other free label names.
    def drawing(folder):
        return {name: re.sub(rb"name=l\d+ ", b"name=l ", text) for name, text in snapshot(folder).items()}

    before = drawing(sg13g2_cells)
    drawn = sg13g2_read(sg13g2_cells)
    for count in [12, 1, 5]:
        write_sizes({"R1.count": count, "R1.W": 3}, sg13g2_cells, kit="sg13g2")
        assert sg13g2_read(sg13g2_cells)["R1.count"] == count
        assert sg13g2_read(sg13g2_cells)["R1.W"] == 3
    write_sizes({"R1.count": drawn["R1.count"], "R1.W": drawn["R1.W"]}, sg13g2_cells, kit="sg13g2")
    assert drawing(sg13g2_cells) == before


def test_sg13g2_bench_uses_copied_cells(xschem, tmp_path, sg13g2_cells):
    shutil.copytree(ROOT / "tb", tmp_path / "tb")
    write_sizes({"M2.W": 12.5}, sg13g2_cells, kit="sg13g2")
    lines = deck_lines(tmp_path / "tb" / "sg13g2" / "op.sch", tmp_path / "op.spice", tmp_path)
    assert any(line.startswith("XM2 ") and " w=12.5u " in line for line in subckt(lines, "read_stage"))


def test_sg13g2_bench_parameters_read_and_written(tmp_path):
    shutil.copytree(ROOT / "tb" / "sg13g2", tmp_path / "tb")
    found = schematic.read_bench_parameters(tmp_path / "tb", kit="sg13g2")
    assert found == schematic.read_bench_parameters(kit="sg13g2")
    op = (tmp_path / "tb" / "op.sch").read_text()
    assert f"idac_set={found['idac_set']}" in op and f"nominal_n={found['nominal_n']}" in op
    schematic.write_bench_parameters({"idac_set": 2.5e-05, "nominal_n": 72}, tmp_path / "tb", kit="sg13g2")
    assert schematic.read_bench_parameters(tmp_path / "tb", kit="sg13g2") == {"idac_set": "2.5e-05",
                                                                             "nominal_n": "72"}


def test_unknown_kit_fails(cells):
    with pytest.raises(KitError, match="unknown kit nokit"):
        read_sizes(kit="nokit")
    with pytest.raises(KitError, match="unknown kit nokit"):
        write_sizes({"M1.W": 11}, cells, kit="nokit")
    with pytest.raises(KitError, match="unknown kit nokit"):
        schematic.read_bench_parameters(kit="nokit")


def test_schematics_of_another_kit_fail(cells, sg13g2_cells):
    with pytest.raises(SchematicError, match="is sg13g2_pr/rppd.sym, a symbol of sg13g2, not of sky130"):
        read_sizes(sg13g2_cells)
    with pytest.raises(SchematicError, match="a symbol of sky130, not of sg13g2"):
        read_sizes(cells, kit="sg13g2")
