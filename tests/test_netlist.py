import pytest

from murocor import netlist as nl
from conftest import run_hand_deck

MOS = """.subckt dut d g s b
XM1 d g s b {model} w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends
"""


def _writer_device(model, dvth_mV=0.0, dl_nm=0.0, name="dutw"):
    sub = nl.parse_subckts(MOS.format(model=model))["dut"]
    return nl.flat_subckt(sub, name, {"M1": (dvth_mV, dl_nm)})


def _plain_device(model, l_nm, name):
    return (MOS.format(model=model).replace(".subckt dut", f".subckt {name}")
            .replace("l=130.00n", f"l={l_nm}n"))


def _id_deck(kit, model, writer_text, plain_gates, plain_text="", vgs=0.6):
    """Drain currents at Vds = |1.2| V: the writer's device at |Vgs| = vgs, and plain devices at
    each |Vgs| of plain_gates."""
    n = model.endswith("nmos")
    vdd = 1.2
    lines = [f"* sign test {model}", kit.model_lib_line(), ".options num_threads=1",
             writer_text, plain_text or _plain_device(model, 130, "dutp"), f"VS s 0 {0 if n else vdd}"]

    def gate(v):
        return v if n else vdd - v
    lines += [f"VDw dw 0 {vdd if n else 0}", f"VGw gw 0 {gate(vgs)}", "Xw dw gw s s dutw"]
    for k, g in enumerate(plain_gates):
        lines += [f"VD{k} d{k} 0 {vdd if n else 0}", f"VG{k} g{k} 0 {gate(g)}",
                  f"Xp{k} d{k} g{k} s s dutp"]
    lines += [".tran 1n 2n"]
    lines += [".measure tran idw FIND i(VDw) AT=1n"]
    lines += [f".measure tran id{k} FIND i(VD{k}) AT=1n" for k in range(len(plain_gates))]
    lines += [".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.spice
@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_vth_sign_by_second_simulation(kit, tmp_path, model):
    """+35 mV through the series source draws what the plain device draws at |Vgs| 35 mV lower;
    the opposite sign (|Vgs| 35 mV higher) is far away, so a swapped source fails."""
    text = _id_deck(kit, model, _writer_device(model, 35.0), [0.6 - 0.035, 0.6 + 0.035, 0.6])
    m = run_hand_deck(kit, tmp_path, f"sign_{model}", text)
    idw, lower, higher, same = m["idw"], m["id0"], m["id1"], m["id2"]
    assert abs(idw / lower - 1) < 1e-3, (idw, lower)
    assert abs(higher / lower - 1) > 0.05
    assert abs(idw) < abs(same)  # weaker: a positive offset lowers the current


@pytest.mark.spice
@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_l_edit_by_second_simulation(kit, tmp_path, model):
    """+2 nm through the writer draws what a plain device drawn at l=132n draws."""
    w = _writer_device(model, 0.0, 2.0)
    assert " l=132n " in w
    plain132 = _plain_device(model, 132, "dutp")
    m = run_hand_deck(kit, tmp_path, f"l_{model}", _id_deck(kit, model, w, [0.6], plain132))
    assert abs(m["idw"] / m["id0"] - 1) < 1e-4
    # at full drive (|Vgs| = 1.2 V) longer is weaker; near threshold it need not be (see
    # test_l_sign_near_threshold)
    m130 = run_hand_deck(kit, tmp_path, f"l130_{model}", _id_deck(kit, model, w, [1.2], vgs=1.2))
    assert abs(m130["idw"]) < abs(m130["id0"]) * (1 - 1e-3)  # 10x the equality tolerance


@pytest.mark.spice
@pytest.mark.parametrize("model, recorded", [("sg13_lv_nmos", 2.14), ("sg13_lv_pmos", -2.69)])
def test_l_sign_near_threshold(kit, tmp_path, model, recorded):
    """At |Vgs| = 0.6 V a longer L need not be weaker: from l=130n to 132n the kit's NMOS draws
    2.14% more current and its PMOS 2.69% less. Each change is held within 0.5 percentage points
    of that record, so a flipped sign or a doubled change fails."""
    w = _writer_device(model, 0.0, 2.0)
    m = run_hand_deck(kit, tmp_path, f"lt_{model}", _id_deck(kit, model, w, [0.6]))
    change = 100 * (abs(m["idw"]) / abs(m["id0"]) - 1)
    print(f"{model}: l 130n -> 132n at |Vgs| 0.6 V changes |Id| by {change:+.2f}%")
    assert abs(change - recorded) < 0.5, change


def test_writer_text_sign_and_nodes():
    sub = nl.parse_subckts(MOS.format(model="sg13_lv_pmos"))["dut"]
    text = nl.cell_subckt(sub, nl.Offsets(dvth_p_mV=-10, dl_p_nm=1.5))
    assert "VM1_vt M1_g g DC -0.01" in text
    assert "XM1 d M1_g s b sg13_lv_pmos" in text and "l=131.5n" in text
    sub = nl.parse_subckts(MOS.format(model="sg13_lv_nmos"))["dut"]
    text = nl.cell_subckt(sub, nl.Offsets(dvth_n_mV=20))
    assert "VM1_vt g M1_g DC 0.02" in text


def test_writer_rejects_bad_input():
    sub = nl.parse_subckts(MOS.format(model="sg13_lv_nmos"))["dut"]
    with pytest.raises(nl.NetlistError, match="no device"):
        nl.flat_subckt(sub, "x", {"M9": (1.0, 0.0)})
    with pytest.raises(nl.NetlistError, match="not positive"):
        nl.cell_subckt(sub, nl.Offsets(dl_n_nm=-130))
    with pytest.raises(nl.NetlistError, match="no .ends"):
        nl.parse_subckts(".subckt a x\nXM1 d g s b sg13_lv_nmos l=1u\n")
    with pytest.raises(nl.NetlistError, match="nodes"):
        nl.parse_subckts(".subckt a x\nXM1 d g s sg13_lv_nmos l=1u\n.ends\n")


def test_every_kit_device_is_rewritten(kit):
    subs = nl.parse_subckts(kit.cells_spice.read_text())
    sub = subs["sg13g2_dfrbp_1"]
    assert len(sub.devices) == 34
    text = nl.cell_subckt(sub, nl.Offsets(1, 2, 3, 4))
    assert text.count("_vt ") == 34 and "sg13_lv" in text
    assert text.splitlines()[0] == ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS"


ZERO_DECK = """* kit cell against the writer's zero-offset cell, clock-to-Q, one deck
{models}
.include sg13g2_stdcell.spice
{writer}
.options num_threads=1 reltol=1e-4 trtol=1
VDD VDD 0 1.2
VSS VSS 0 0
VR R 0 PWL(0 0 0.5n 0 0.55n 1.2)
VD D 0 PWL(0 1.2 6n 1.2 6.05n 0)
VC CLK 0 PWL(0 0 2n 0 2.2n 1.2 4n 1.2 4.2n 0 8n 0 8.2n 1.2)
Xk qk qnk CLK D R VDD VSS sg13g2_dfrbp_1
Xw qw qnw CLK D R VDD VSS dfrbp_w
Ck qk 0 20f
Cw qw 0 20f
.tran 20p 12n
.measure tran k_rise TRIG v(CLK) VAL=0.6 RISE=1 TARG v(qk) VAL=0.6 RISE=1
.measure tran w_rise TRIG v(CLK) VAL=0.6 RISE=1 TARG v(qw) VAL=0.6 RISE=1
.measure tran k_fall TRIG v(CLK) VAL=0.6 RISE=2 TARG v(qk) VAL=0.6 FALL=1
.measure tran w_fall TRIG v(CLK) VAL=0.6 RISE=2 TARG v(qw) VAL=0.6 FALL=1
.end
"""


@pytest.mark.spice
def test_zero_offset_cell_simulates_as_the_kits(kit, tmp_path):
    sub = nl.kit_subckt(kit, "sg13g2_dfrbp_1")
    zero = nl.cell_subckt(sub, nl.Offsets(), name="dfrbp_w")
    m = run_hand_deck(kit, tmp_path, "zero", ZERO_DECK.format(models=kit.model_lib_line(), writer=zero))
    for e in ("rise", "fall"):
        assert abs(m[f"k_{e}"] - m[f"w_{e}"]) < 0.05e-12, (e, m)
    # and the same deck can tell: +35 mV on every PMOS moves the delays by far more
    weak = nl.cell_subckt(sub, nl.Offsets(dvth_p_mV=35), name="dfrbp_w")
    m2 = run_hand_deck(kit, tmp_path, "weak", ZERO_DECK.format(models=kit.model_lib_line(), writer=weak))
    assert m2["w_rise"] - m2["k_rise"] > 1e-12
