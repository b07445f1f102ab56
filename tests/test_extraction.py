import pytest

from frontend import extraction

CASES = "tests/cases/extraction"


def read(name):
    with open(f"{CASES}/{name}") as handle:
        return handle.read()


def elements(text):
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    devices = {tokens[0]: tokens for tokens in lines if tokens[0].startswith("X")}
    capacitors = {}
    for tokens in lines:
        if tokens[0].startswith("C"):
            capacitors[frozenset(tokens[1:3])] = extraction.parse_number(tokens[3])
    return lines, devices, capacitors


def params(tokens):
    return {key: extraction.parse_number(value) for key, value in
            (token.split("=") for token in tokens if "=" in token)}


@pytest.fixture
def netlist():
    return extraction.build("pair", read("pair_hierarchy.spice"), read("pair_schematic.spice"))


def test_ports_follow_the_schematic(netlist):
    lines, _, _ = elements(netlist)
    subckt = [tokens for tokens in lines if tokens[0] == ".subckt"]
    assert subckt == [[".subckt", "pair", "out", "bias", "vdd", "vss"]]


def test_fingers_join_into_one_device(netlist):
    _, devices, _ = elements(netlist)
    mos = [tokens for tokens in devices.values() if "sg13_hv_nmos" in tokens]
    assert len(mos) == 1
    tokens = mos[0]
    assert tokens[1:5] == ["out", "bias", "vss", "vss"]
    values = params(tokens)
    assert values["w"] == pytest.approx(6e-6, rel=1e-9)
    assert values["ng"] == 3
    assert values["pre_layout"] == 0


def test_junctions_are_summed_on_the_right_side(netlist):
    _, devices, _ = elements(netlist)
    values = params(next(tokens for tokens in devices.values() if "sg13_hv_nmos" in tokens))
    # the first finger sets the drain (out); the third one is turned round
    assert values["ad"] == pytest.approx((1 + 3 + 0.5) * 1e-12, rel=1e-9)
    assert values["as"] == pytest.approx((2 + 1 + 1.5) * 1e-12, rel=1e-9)
    assert values["pd"] == pytest.approx((5 + 11 + 3) * 1e-6, rel=1e-9)
    assert values["ps"] == pytest.approx((9 + 5 + 7) * 1e-6, rel=1e-9)


def test_resistor_segments_and_capacitor_are_kept(netlist):
    _, devices, _ = elements(netlist)
    resistors = sorted(tokens[1:3] for tokens in devices.values() if "rppd" in tokens)
    assert resistors == [["mid", "out"], ["vdd", "mid"]]
    assert any(tokens[1:3] == ["out", "vss"] and "cap_cmim" in tokens for tokens in devices.values())


def test_wiring_capacitors_are_summed_and_bodies_split(netlist):
    _, _, capacitors = elements(netlist)
    assert capacitors[frozenset(("out", "bias"))] == pytest.approx(1e-15, rel=1e-6)
    assert capacitors[frozenset(("bias", "vss"))] == pytest.approx(1e-15, rel=1e-6)
    # the first segment's body: 4 fF to out and 2 fF to vss, half at each end
    assert capacitors[frozenset(("vdd", "out"))] == pytest.approx(2e-15, rel=1e-6)
    assert capacitors[frozenset(("mid", "vss"))] == pytest.approx(2e-15, rel=1e-6)
    assert capacitors[frozenset(("vdd", "vss"))] == pytest.approx(1e-15, rel=1e-6)
    assert capacitors[frozenset(("out", "vss"))] == pytest.approx(1e-15, rel=1e-6)
    total = sum(capacitors.values())
    assert total == pytest.approx((1 + 0.5 + 2 + 2 + 0.25 + 4 + 0.75) * 1e-15 - 1e-15, rel=1e-6)


def test_missing_port_fails():
    schematic = read("pair_schematic.spice").replace("out bias vdd vss", "out bias vdd vss enable")
    with pytest.raises(extraction.ExtractionError, match="enable"):
        extraction.build("pair", read("pair_hierarchy.spice"), schematic)


def test_garbled_line_fails():
    garbled = read("pair_hierarchy.spice").replace("C1 left right 0.5f", "C1 left right half")
    with pytest.raises(extraction.ExtractionError, match="not a number"):
        extraction.build("pair", garbled, read("pair_schematic.spice"))


def test_unknown_element_fails():
    garbled = read("pair_hierarchy.spice").replace("C2 out bias 0.75f", "R2 out bias 1k")
    with pytest.raises(extraction.ExtractionError, match="unexpected element"):
        extraction.build("pair", garbled, read("pair_schematic.spice"))


def test_floating_net_outside_a_resistor_fails():
    floating = read("pair_hierarchy.spice").replace("C0 out bias 0.25f", "C0 out stray 0.25f")
    with pytest.raises(extraction.ExtractionError, match="stray"):
        extraction.build("pair", floating, read("pair_schematic.spice"))


def test_missing_files_fail(tmp_path):
    status = extraction.main(["extraction", "pair", str(tmp_path / "none.spice"),
                              f"{CASES}/pair_schematic.spice", str(tmp_path / "out.spice")])
    assert status == 1
    assert not (tmp_path / "out.spice").exists()
