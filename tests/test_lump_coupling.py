from collections import defaultdict

import pytest

import lump_coupling

NETLIST = """* extracted
.subckt core a b c vss
X0 a b vss rppd l=2u w=0.5u
Cw0 a b 3e-16
Cw1 a c 2.5e-15
Cw2 b vss 4f
Cw3 c b 0.9f
.ends core
"""


def loads(lines):
    total = defaultdict(float)
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0][0] in "cC":
            total[words[1]] += lump_coupling.farads(words[3])
            total[words[2]] += lump_coupling.farads(words[3])
    return total


def test_small_coupling_goes_to_ground_and_every_net_keeps_its_load(tmp_path):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(NETLIST)
    assert lump_coupling.main([str(source), str(target)]) == 0
    lines = target.read_text().splitlines()
    assert "Cw1 a c 2.5e-15" in lines
    assert "Cw2 b vss 4f" in lines
    assert {"Cw0a a vss 3e-16", "Cw0b b vss 3e-16", "Cw3a c vss 0.9f", "Cw3b b vss 0.9f"} <= set(lines)
    assert not any(line.startswith(("Cw0 ", "Cw3 ")) for line in lines)
    before, after = loads(NETLIST.splitlines()), loads(lines)
    for net in "abc":
        assert after[net] == pytest.approx(before[net])
    assert "2 coupling capacitors under 1e-15 F lumped to vss, 1 kept" in lines[0]


def test_threshold_is_read_with_its_unit(tmp_path):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(NETLIST)
    assert lump_coupling.main([str(source), str(target), "--threshold", "0.5f"]) == 0
    lines = target.read_text().splitlines()
    assert "Cw3 c b 0.9f" in lines and "Cw0a a vss 3e-16" in lines


def test_missing_or_garbled_input_fails(tmp_path):
    assert lump_coupling.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    source = tmp_path / "in.spice"
    source.write_text(NETLIST.replace("0.9f", "0.9x"))
    with pytest.raises(ValueError, match="not a capacitance"):
        lump_coupling.main([str(source), str(tmp_path / "out.spice")])
    source.write_text("Cw0 a b 1f\n")
    assert lump_coupling.main([str(source), str(tmp_path / "out.spice")]) == 1
