import pytest

from benches import on_blocks

TOP = """* schematic
.subckt lna_q1 BASE X1 C1 VDD VSS
XQ1 C1 BASE e1 VSS hbt_array
.ends lna_q1

.subckt lna RFIN RFOUT VDD VSS
XBIAS b1 sr VDD VSS lna_bias
XSTAGE b1 x1 c1 VDD VSS lna_q1
XFOLLOWER c1 sr e2 VDD VSS lna_follower
XCIN x1 RFIN VSS lna_cin
XCB b1 VSS VSS lna_cb
XCOUT e2 RFOUT VSS lna_cout
XBYPASS VDD VSS lna_bypass
.ends lna
"""


def blocks(folder, skip=(), empty=()):
    folder.mkdir(exist_ok=True)
    for block in on_blocks.BLOCKS:
        if block in skip:
            continue
        body = "" if block in empty else f".subckt {block} A B\nR0 A B 1\n.ends {block}\n"
        (folder / f"{block}.spice").write_text(f"* {block}, extracted by Magic\n{body}")
    schematic = folder / "lna.spice"
    schematic.write_text(TOP)
    return folder, schematic


def test_assembly_holds_each_extracted_block_once_and_the_top_cell(tmp_path):
    folder, schematic = blocks(tmp_path / "netlists")
    text = on_blocks.assemble(folder, schematic)
    for block in on_blocks.BLOCKS:
        assert text.count(f".subckt {block} ") == 1
    assert text.count(".subckt lna RFIN") == 1 and "hbt_array" not in text


def test_missing_block_fails(tmp_path):
    folder, schematic = blocks(tmp_path / "netlists", skip=("lna_cout",))
    with pytest.raises(on_blocks.AssemblyError, match="lna_cout.spice: not readable"):
        on_blocks.assemble(folder, schematic)


def test_block_file_without_its_subcircuit_fails(tmp_path):
    folder, schematic = blocks(tmp_path / "netlists", empty=("lna_q1",))
    with pytest.raises(on_blocks.AssemblyError, match="no subcircuit lna_q1"):
        on_blocks.assemble(folder, schematic)


def test_top_cell_that_places_another_cell_fails(tmp_path):
    folder, schematic = blocks(tmp_path / "netlists")
    schematic.write_text(TOP.replace("VSS lna_bypass", "VSS lna_spare"))
    with pytest.raises(on_blocks.AssemblyError, match="places"):
        on_blocks.assemble(folder, schematic)


def test_cli_without_netlists_fails(tmp_path, capsys):
    assert on_blocks.main(["--netlists", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 2
    assert "not readable" in capsys.readouterr().err
