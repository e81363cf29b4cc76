import pytest

from model import charge_model as cm
from model import wiring

NETLIST = """* residue_stage, extracted
.subckt residue_stage vdda vssa outp outn gp gn
X1 xnet_t1_p xnet_b1_p cap_cmim l=12.8u w=12.8u
Cw0 xnet_b1_p xnet_x_p 2e-15
Cw1 xnet_x_n xnet_b1_n 2f
Cw2 xnet_b1_p xnet_x_n 0.5e-15
Cw3 vssa gp 10e-15
Cw4 gn vssa 12e-15
Cw5 outp outn 0.3e-15
Cw6 xota_ta_p outp 1e-15
Cw7 xnet_b2_n xnet_b4_n 3e-15
Cw8 xota_foldp xota_tail 4e-15
Cw9 hop xnet_b1_n 0.25e-15
.ends residue_stage
"""


def write(tmp_path, text, name="residue_stage.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def totals(groups):
    return {key: sum(capacitor.value for capacitor in members) for key, members in groups.items() if members}


def test_reader_groups_every_capacitor_once(tmp_path):
    capacitors = wiring.read(write(tmp_path, NETLIST))
    assert len(capacitors) == 10
    found = totals(wiring.grouped(capacitors))
    assert found == pytest.approx({
        "summing_plate": 4.5e-15, "summing_ground": 22e-15, "output_output": 0.3e-15, "cmfb": 1e-15,
        "plate_plate": 3e-15, "rest": 4e-15, "plate_hold": 0.25e-15}, rel=1e-12)
    assert sum(found.values()) == pytest.approx(sum(c.value for c in capacitors), rel=1e-12)


def test_node_order_does_not_change_the_group(tmp_path):
    swapped = NETLIST.replace("Cw0 xnet_b1_p xnet_x_p", "Cw0 xnet_x_p xnet_b1_p").replace("Cw3 vssa gp", "Cw3 gp vssa")
    first = totals(wiring.grouped(wiring.read(write(tmp_path, NETLIST, "a.spice"))))
    second = totals(wiring.grouped(wiring.read(write(tmp_path, swapped, "b.spice"))))
    assert first == pytest.approx(second, rel=1e-12)


def test_sides_and_crossing(tmp_path):
    capacitors = {c.name: c for c in wiring.read(write(tmp_path, NETLIST))}
    assert wiring.sides(capacitors["Cw0"]) == "p"
    assert wiring.sides(capacitors["Cw1"]) == "n"
    assert wiring.sides(capacitors["Cw2"]) == "cross"
    # hop is the p side's own hold output, so b1_n to hop crosses the sides
    assert wiring.sides(capacitors["Cw9"]) == "cross"
    wires = {(w.first, w.second, w.crossed): w.capacitance for w in wiring.half_circuit(capacitors.values())}
    assert wires[(("C1", "bottom"), "x", False)] == pytest.approx(1e-15)
    assert wires[(("C1", "bottom"), "x", True)] == pytest.approx(0.25e-15)
    assert wires[("hold", ("C1", "bottom"), True)] == pytest.approx(0.125e-15)
    assert ("g", "vcm", False) in wires


def test_missing_file_names_the_path(tmp_path):
    with pytest.raises(wiring.WiringError, match="cannot read .*absent.spice"):
        wiring.read(str(tmp_path / "absent.spice"))


def test_garbled_capacitor_line_is_an_error(tmp_path):
    with pytest.raises(wiring.WiringError, match=":5: 'two' is not a capacitance"):
        wiring.read(write(tmp_path, NETLIST.replace("Cw1 xnet_x_n xnet_b1_n 2f", "Cw1 xnet_x_n xnet_b1_n two")))
    with pytest.raises(wiring.WiringError, match=":4: a capacitor must read"):
        wiring.read(write(tmp_path, NETLIST.replace("Cw0 xnet_b1_p xnet_x_p 2e-15", "Cw0 xnet_b1_p 2e-15")))


def test_cut_or_empty_netlist_is_an_error(tmp_path):
    with pytest.raises(wiring.WiringError, match="no .ends"):
        wiring.read(write(tmp_path, NETLIST.replace(".ends residue_stage\n", "")))
    with pytest.raises(wiring.WiringError, match="no .subckt"):
        wiring.read(write(tmp_path, "garbage\x00\x01\n"))
    with pytest.raises(wiring.WiringError, match="no capacitor elements"):
        wiring.read(write(tmp_path, ".subckt residue_stage a b\n.ends\n"))


def test_unknown_wire_end_is_refused():
    with pytest.raises(ValueError, match="neither a plate nor a node"):
        cm.Stage(wiring=[cm.Wire("outp", "vcm", 1e-15)])


def bench(wires):
    return wiring.bench_errors(wiring.stage_factory("tt", wires, gain=1e9, trim=False))


def hold_coupling(tmp_path, lines):
    text = ".subckt residue_stage outp outn hop hon\n" + "\n".join(lines) + "\n.ends\n"
    return wiring.half_circuit(wiring.read(write(tmp_path, text)))


def test_coupling_from_the_hold_output_into_x(tmp_path):
    """x floats from S2 to S4 while the hold output goes from V(k) in S1 to V(k+1) in S4, so a
    coupling C_w from x to hold_x adds C_w (V(k+1) - V(k))/C1 to V(k+1). From +0.45 V that is
    -0.05 V C_w/C1, and the zero chains raise the reference step by 0.5 V C_w/C1, so the residue
    error moves by +0.45 V C_w/C1 at +0.45 V and by -0.45 V C_w/C1 at -0.45 V. In the netlist
    that coupling is x_p to hon and x_n to hop, 1 fF each."""
    shift = 0.45 * 1e-15 / (4 * wiring.unit_capacitance("tt"))
    clean = bench([])
    for wires in ([cm.Wire("x", "hold_x", 1e-15)],
                  hold_coupling(tmp_path, ["Cw0 xnet_x_p hon 1f", "Cw1 hop xnet_x_n 1f"])):
        coupled = bench(wires)
        assert coupled[0] - clean[0] == pytest.approx(shift, rel=0.01)
        assert coupled[1] - clean[1] == pytest.approx(-shift, rel=0.01)


def test_one_sided_coupling_enters_at_its_mean(tmp_path):
    shift = 0.45 * 0.5e-15 / (4 * wiring.unit_capacitance("tt"))
    clean = bench([])
    coupled = bench(hold_coupling(tmp_path, ["Cw0 xnet_x_p hon 1f"]))
    assert coupled[0] - clean[0] == pytest.approx(shift, rel=0.01)


def test_crossed_coupling_acts_as_the_negated_twin():
    """A p-to-n coupling from x to hold is the same-side coupling from x to hold_x, and one from
    x_p to x_n only loads x, which leaves an ideal-gain stage unchanged."""
    clean = bench([])
    crossed = bench([cm.Wire("x", "hold", 1e-15, crossed=True)])
    same = bench([cm.Wire("x", "hold_x", 1e-15)])
    assert crossed == pytest.approx(same, abs=1e-9)
    loaded = bench([cm.Wire("x", "x", 50e-15, crossed=True)])
    assert loaded[0] == pytest.approx(clean[0], abs=1e-7)


def test_symmetric_copy_sets_each_pair_to_its_mean(tmp_path):
    capacitors = wiring.read(write(tmp_path, NETLIST))
    made = wiring.symmetric(capacitors)
    values = {}
    for capacitor in made:
        key = frozenset((capacitor.first, capacitor.second))
        values[key] = values.get(key, 0.0) + capacitor.value
    assert sum(values.values()) == pytest.approx(sum(c.value for c in capacitors), rel=1e-12)
    assert values[frozenset(("xnet_b1_p", "xnet_x_p"))] == pytest.approx(2e-15)
    assert values[frozenset(("gp", "vssa"))] == pytest.approx(11e-15)
    assert values[frozenset(("gn", "vssa"))] == pytest.approx(11e-15)
    assert values[frozenset(("xnet_b2_p", "xnet_b4_p"))] == pytest.approx(1.5e-15)
    assert values[frozenset(("xnet_b1_p", "xnet_x_n"))] == pytest.approx(0.25e-15)
    assert values[frozenset(("xnet_b1_n", "xnet_x_p"))] == pytest.approx(0.25e-15)


def one_sided(tmp_path, lines):
    text = ".subckt residue_stage outp outn hop hon\n" + "\n".join(lines) + "\n.ends\n"
    return wiring.sided(wiring.read(write(tmp_path, text)))


def test_capacitor_on_one_side_only_moves_the_error_by_half_its_pair(tmp_path):
    """On the two-sided stage a coupling of 1 fF from x_p to hon alone, with no n-side twin, moves the
    error by half of what the pair does: +0.45 V 0.5 fF/C1 at +0.45 V and the negative at -0.45 V.
    The same coupling to the p side's own hold output, hop, holds +V(k) instead of -V(k), so it moves
    the error by as much with the opposite sign."""
    shift = 0.45 * 0.5e-15 / (4 * wiring.unit_capacitance("tt"))
    clean = bench([])
    for lines, sign in ((["Cw0 xnet_x_p hon 1f"], 1), (["Cw0 xnet_x_n hop 1f"], 1), (["Cw0 xnet_x_p hop 1f"], -1)):
        coupled = bench(one_sided(tmp_path, lines))
        assert coupled[0] - clean[0] == pytest.approx(sign * shift, rel=0.02)
        assert coupled[1] - clean[1] == pytest.approx(-sign * shift, rel=0.02)


def test_two_sided_stage_with_equal_twins_gives_the_half_circuit(tmp_path):
    lines = ["Cw0 xnet_b1_p xnet_x_p 2f", "Cw1 xnet_b1_n xnet_x_n 2f", "Cw2 xnet_bp_p xnet_x_n 1f",
             "Cw3 xnet_bp_n xnet_x_p 1f", "Cw4 gp vssa 10f", "Cw5 gn vssa 10f", "Cw6 xnet_b2_p outn 0.5f",
             "Cw7 xnet_b2_n outp 0.5f"]
    capacitors = wiring.read(write(tmp_path, ".subckt residue_stage\n" + "\n".join(lines) + "\n.ends\n"))
    two_sided = wiring.bench_errors(wiring.stage_factory("tt", wiring.sided(capacitors)))
    half = wiring.bench_errors(wiring.stage_factory("tt", wiring.half_circuit(capacitors)))
    assert two_sided == pytest.approx(half, abs=1e-12)


def test_unequal_cmfb_sense_weights_move_the_output_common_mode():
    """With delta more on the p sense capacitor of bank A, bank A holds (Cs + delta) dV_p + Cs dV_n at
    zero when it senses in P2, so the output common mode sits delta d / (2 (2 Cs + delta)) below vcm
    for a differential output d: -11 mV for 10 fF at d = 0.45 V."""
    delta = 10e-15
    stage = cm.Stage(gain=1e9, hold_gain=1e9, couplings=[cm.Coupling("ta_p", "ba", delta)])
    stage.step("P1", vin=0.45)
    stage.step("P2", vin=0.45)
    difference = stage.levels["outp"] - stage.levels["outn"]
    common = (stage.levels["outp"] + stage.levels["outn"]) / 2
    sense = stage.sense_capacitance
    assert difference == pytest.approx(0.45, rel=0.01)
    assert common - cm.VCM == pytest.approx(-delta * difference / (2 * (2 * sense + delta)), rel=1e-3)


def test_equal_cmfb_banks_hold_the_output_common_mode_on_vcm():
    stage = cm.Stage(gain=1e9, hold_gain=1e9)
    cm.convert(stage, 0.3)
    for state in cm.table.SAMPLING + cm.table.BIT_CYCLE:
        stage.step(state, vin=0.3)
        assert stage.levels["outp"] + stage.levels["outn"] == pytest.approx(2 * cm.VCM, abs=1e-9)


def test_unknown_coupling_end_is_refused():
    with pytest.raises(ValueError, match="neither a plate nor a net"):
        cm.Stage(couplings=[cm.Coupling("xota_foldp", "vcm", 1e-15)])


def test_start_up_levels_move_only_the_common_mode_of_a_balanced_stage():
    """A start of g away from vcmi and a vcmi that moves from step to step shift the common mode of
    every island, which turns into a differential error only through a p/n difference."""
    quiet = [0.306 + 0.01 * ((index * 7) % 5 - 2) for index in range(36)]
    plain = wiring.bench_errors(wiring.stage_factory("tt"))
    started = wiring.bench_errors(wiring.stage_factory("tt", input_start=0.19), quiet=quiet)
    assert started == pytest.approx(plain, abs=1e-12)
    unequal = [cm.Coupling("gp", "vcm", 5e-15)]
    shifted = wiring.bench_errors(wiring.stage_factory("tt", unequal, input_start=0.19), quiet=quiet)
    assert abs(shifted[0] - wiring.bench_errors(wiring.stage_factory("tt", unequal))[0]) > 1e-6


def offset_shift(couplings, offset=3e-3):
    """Change of the +0.45 V residue error when the main OTA gets the offset."""
    errors = []
    for value in (0.0, offset):
        factory = wiring.stage_factory("tt", couplings)

        def build(factory=factory, value=value):
            stage = factory()
            stage.offset, stage.hold_offset = value, 0.0
            return stage
        errors.append(wiring.bench_errors(build)[0])
    return errors[1] - errors[0]


def test_replica_top_plate_coupling_lets_the_offset_through():
    # A coupling from g to C_pre's top plate is shorted in S1, while C_me stores the error, and
    # loads g in S2 and S4, so predictive CDS no longer cancels the offset. One from g to x sits
    # across C_me in every step and changes nothing.
    bare = offset_shift([])
    replica = offset_shift([cm.Coupling("gp", ("C_pre", "top", "p"), 10e-15),
                            cm.Coupling("gn", ("C_pre", "top", "n"), 10e-15)])
    across = offset_shift([cm.Coupling("gp", "x_p", 10e-15), cm.Coupling("gn", "x_n", 10e-15)])
    assert abs(bare) < 10e-6
    assert replica - bare > 10 * abs(bare)
    assert replica - bare > 30e-6
    assert across == pytest.approx(bare, abs=1e-9)


def test_stage_netlist_is_cut_from_the_run_netlist(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(".subckt bias_gen a b\nC1 a b 1f\n.ends bias_gen\n"
                      ".subckt residue_stage gp gn\nC2 gp gn 2f\n.ends residue_stage\n"
                      ".subckt ota_hold outp outn\nC3 outp outn 3f\n.ends ota_hold\n")
    target = wiring.residue_stage_netlist(str(source), str(tmp_path / "stage.spice"))
    assert [c.name for c in wiring.read(target)] == ["C2"]


def test_stage_netlist_missing_fails(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(".subckt bias_gen a b\nC1 a b 1f\n.ends bias_gen\n")
    with pytest.raises(wiring.WiringError, match="one residue_stage"):
        wiring.residue_stage_netlist(str(source), str(tmp_path / "stage.spice"))
