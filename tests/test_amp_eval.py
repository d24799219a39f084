"""Netlist substitution and result reading of the amplifier evaluation, without ngspice."""

import math
import os
import stat

import numpy as np
import pytest

from pandrop import amp_eval, loop

VALUES = {
    "pair_w_um": 80.0,
    "pair_l_um": 0.3,
    "load_w_um": 5.0,
    "load_l_um": 4.0,
    "follower_w_um": 8.0,
    "follower_units": 50.4,
    "tail_units": 12.6,
    "cc_pf": 2.0,
    "rz_kohm": 2.0,
}

AMP = """\
* amplifier for the substitution tests
.subckt error_amp VIN VSS PBIAS PFOL INP INN X GATE EN MODE
XMT CS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN D1 INN CS VIN sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP X INP CS VIN sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
XML1 D1 D1 NS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XML2 X D1 NS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS NS EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF GATE PFOL VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=45 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFA GATE X VSS GATE sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFB GATE X DF GATE sky130_fd_pr__pfet_01v8 w=16 l=0.15 m=39 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMM DF MODE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends error_amp
"""

PASS = """\
* pass stage for the substitution tests
.subckt pass_stage VIN VSS GATE X VOUT
XMP VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=250 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCC VOUT CZ sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XRZ CZ X VSS sky130_fd_pr__res_high_po w=0.69 l=1
.ends pass_stage
"""

TOP = """\
* top for the substitution tests
.subckt pandrop_loop VIN VSS VREF IBIAS EN MODE VOUT GATE_AMP GATE_PASS rz_l=1
Xbias VIN VSS IBIAS EN MODE PBIAS PFOL bias_bank
Xamp VIN VSS PBIAS PFOL VREF FB X GATE_AMP EN MODE error_amp
Xpass VIN VSS GATE_PASS X VOUT pass_stage rz_l={rz_l}
Xdiv VOUT FB VSS divider
CWF FB VSS 20f
.ends pandrop_loop
"""

EXPECTED_AMP = {
    "XMT": "XMT CS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "XMN": "XMN D1 INN CS VIN sky130_fd_pr__pfet_01v8 w=80 l=0.3 ad=23.2 as=23.2 pd=160.58 ps=160.58",
    "XMP": "XMP X INP CS VIN sky130_fd_pr__pfet_01v8 w=80 l=0.3 ad=23.2 as=23.2 pd=160.58 ps=160.58",
    "XML1": "XML1 D1 D1 NS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58",
    "XML2": "XML2 X D1 NS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58",
    "XMS": "XMS NS EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "XMF": "XMF GATE PFOL VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "XFA": "XFA GATE X VSS GATE sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58",
    "XFB": "XFB GATE X DF GATE sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=39 ad=2.32 as=2.32 pd=16.58 ps=16.58",
    "XMM": "XMM DF MODE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58",
}

EXPECTED_PASS = {
    "XMP": "XMP VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=250 ad=2.9 as=2.9 pd=20.58 ps=20.58",
    "XCC": "XCC VOUT CZ sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47",
    "XRZ": "XRZ CZ X VSS sky130_fd_pr__res_high_po w=0.69 l=3.13",
}


def device_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameters(line):
    return dict(field.split("=") for field in line.split() if "=" in field)


def nodes(line):
    return [field for field in line.split() if "=" not in field]


# Substitution

def test_substitution_writes_the_expected_device_lines():
    changes = amp_eval.device_changes(VALUES)
    amp = device_lines(amp_eval.substitute(AMP, changes["error_amp"], "error_amp"))
    stage = device_lines(amp_eval.substitute(PASS, changes["pass_stage"], "pass_stage"))
    assert amp == EXPECTED_AMP
    assert stage == EXPECTED_PASS


def test_substitution_keeps_everything_but_the_sized_fields():
    changes = amp_eval.device_changes(VALUES)
    text = amp_eval.substitute(AMP, changes["error_amp"], "error_amp")
    assert [line for line in text.splitlines() if not line.startswith("X")] == \
        [line for line in AMP.splitlines() if not line.startswith("X")]


def test_substitution_into_the_cells(tmp_path):
    texts, instances = amp_eval.write_cells(VALUES, tmp_path)
    assert (tmp_path / "error_amp.spice").read_text() == texts["error_amp"]
    assert (tmp_path / "pass_stage.spice").read_text() == texts["pass_stage"]
    for cell, expected in (("error_amp", EXPECTED_AMP), ("pass_stage", EXPECTED_PASS)):
        source = device_lines(amp_eval.SNAPSHOT[cell])
        sized = device_lines(texts[cell])
        for name in amp_eval.device_changes(VALUES)[cell]:
            assert parameters(sized[name]) == parameters(expected[name]), name
            assert nodes(sized[name]) == nodes(source[name]), name
    assert instances == {"error_amp": "xamp", "pass_stage": "xpass"}


def test_cells_come_from_the_snapshot(tmp_path):
    cells = {"bias_bank": "* bias\n", "divider": "* divider\n", "soft_start": "* soft-start\n",
             "error_amp": AMP, "pass_stage": PASS, "pandrop": TOP}
    amp_eval.write_cells(VALUES, tmp_path, cells)
    assert (tmp_path / "divider.spice").read_text() == "* divider\n"
    assert device_lines((tmp_path / "error_amp.spice").read_text()) == EXPECTED_AMP
    assert (tmp_path / "loop.spice").read_text().startswith(".subckt pandrop_loop_fb ")
    del cells["soft_start"]
    with pytest.raises(amp_eval.EvaluationError, match="cells/soft_start.spice"):
        amp_eval.write_cells(VALUES, tmp_path, cells)


def test_present_pass_stage_values_give_the_drawn_geometry():
    assert amp_eval.mim_side(2.471e-12) == 35.0
    assert amp_eval.rz_geometry(997.4) == (1.0, 1)


def test_small_rz_is_split_into_parallel_units():
    assert amp_eval.rz_geometry(500.0) == (1.01, 2)
    changes = amp_eval.device_changes(dict(VALUES, rz_kohm=0.5))
    line = amp_eval.substitute(PASS, changes["pass_stage"]).splitlines()[-2]
    assert line == "XRZ CZ X VSS sky130_fd_pr__res_high_po w=0.69 l=1.01 m=2"


def test_missing_device_or_value_raises():
    changes = amp_eval.device_changes(VALUES)
    with pytest.raises(amp_eval.EvaluationError, match="no device XFB"):
        amp_eval.substitute(AMP.replace("XFB ", "XFC "), changes["error_amp"], "error_amp")
    with pytest.raises(amp_eval.EvaluationError, match="cc_pf"):
        amp_eval.device_changes({key: value for key, value in VALUES.items() if key != "cc_pf"})


def test_feedback_break_moves_inn_to_its_own_port():
    text, amp, passing = amp_eval.feedback_break(TOP, AMP)
    lines = text.splitlines()
    assert lines[0] == \
        ".subckt pandrop_loop_fb VIN VSS VREF IBIAS EN MODE VOUT GATE_AMP GATE_PASS FB FB_AMP rz_l=1"
    assert "Xamp VIN VSS PBIAS PFOL VREF FB_AMP X GATE_AMP EN MODE error_amp" in lines
    assert "Xdiv VOUT FB VSS divider" in lines
    assert lines[-1] == ".ends pandrop_loop_fb"
    assert (amp, passing) == ("xamp", "xpass")


def test_bench_reads_every_amplifying_device():
    texts = {"error_amp": AMP, "pass_stage": PASS}
    models = amp_eval.device_models(texts)
    instances = {"error_amp": "xamp", "pass_stage": "xpass"}
    deck = amp_eval.bench("tt", amp_eval.POINTS, True, instances, models, "typical")
    assert deck.splitlines()[0] == "Pandrop amplifier sizing at tt"
    assert "set num_threads=1" in deck.splitlines()
    assert "let pass_xmp_vdsat = @m.xdut.xpass.xmp.msky130_fd_pr__pfet_01v8[vdsat]" in deck
    assert "let amp_xml2_vds = @m.xdut.xamp.xml2.msky130_fd_pr__nfet_01v8[vds]" in deck
    assert deck.count("ac dec") == 4 * len(amp_eval.POINTS)


# Reading the results

FREQ = np.logspace(1, 9, 8 * 40 + 1)


def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def write_wrdata(path, columns):
    """A wrdata file as ngspice writes it, a complex vector as two columns of one name."""
    names, data = ["frequency"], [FREQ]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = [" ".join(f"{value: .8e}" for value in row) for row in zip(*data)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def write_operating_point(path, mode, vdsat=0.05):
    names = ["v1#branch", "i(VSUP)", "i(VLOAD)", "v(vout)"]
    values = [-1e-4, -1.6e-4, 1e-4, 1.2]
    for cell, device in amp_eval.amplifying(mode):
        names += [f"{amp_eval.label(cell, device)}_vds", f"{amp_eval.label(cell, device)}_vdsat"]
        values += [-0.3, vdsat]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value: .8e}" for value in values) + "\n")


def write_probe(folder, wire, index, ratio):
    """The two runs of a Norton probe model whose return ratio is ratio."""
    node, source = amp_eval.PROBES[wire]
    y_left = np.full(len(FREQ), 1e-5 + 0j)
    y_right = 1e-5 + 2j * math.pi * FREQ * 1e-12
    gain = -ratio * (y_left + y_right)
    v_r1, i_1, v_r2, i_2 = loop.two_runs(y_left, y_right, gain)
    write_wrdata(folder / f"typical_{wire}_first{index}.txt", {f"v({node})": v_r1, f"i({source})": -i_1})
    write_wrdata(folder / f"typical_{wire}_second{index}.txt", {f"v({node})": v_r2, f"i({source})": -i_2})


def write_case(folder, index, mode, gate_loop, feedback_loop):
    write_operating_point(folder / f"typical_op{index}.txt", mode)
    write_probe(folder, "gate", index, gate_loop)
    write_probe(folder, "feedback", index, feedback_loop)


def write_typical(folder):
    for index, ((mode, _), _, _) in enumerate(amp_eval.POINTS):
        write_case(folder, index, mode, two_pole(FREQ, 200.0, 1e4, 5e6), two_pole(FREQ, 200.0, 1e4, 2e7))


def test_reading_a_good_run(tmp_path):
    write_typical(tmp_path)
    result = amp_eval.collect_points(tmp_path)
    point = result["fast"]["heavy"]
    assert len(point["pm_deg"]) == 1
    crossover = point["crossings_hz"][0]
    expected = 180 - math.degrees(math.atan(crossover / 1e4) + math.atan(crossover / 5e6))
    assert point["pm_deg"][0] == pytest.approx(expected, abs=0.5)
    assert abs(two_pole(point["ugb_hz"], 200.0, 1e4, 2e7)) == pytest.approx(1.0, rel=0.02)
    assert point["itotal_a"] == pytest.approx(60e-6)
    assert point["saturated"] and point["cl_f"] == 100e-12


def test_unsaturated_devices_are_named(tmp_path):
    write_typical(tmp_path)
    write_operating_point(tmp_path / "typical_op2.txt", "retention", vdsat=0.4)
    point = amp_eval.collect_points(tmp_path)["retention"]["light"]
    assert not point["saturated"]
    assert "error_amp.XMT |vds| 0.300 V, vdsat 0.400 V" in point["unsaturated"]
    assert not any("XFB" in name for name in point["unsaturated"])


def garble(path, line, text):
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name, line, text", [
    ("typical_op1.txt", 1, "Error: no such vector"),
    ("typical_op1.txt", 1, " nan " * 3),
    ("typical_gate_first2.txt", 40, "1.0e+03 garbage 2.0e-01"),
    ("typical_gate_second0.txt", 5, "1.0e+01 nan nan nan nan"),
    ("typical_feedback_first3.txt", 0, "frequency v(inn) v(inn) i(VX) i(VX)"),
])
def test_garbled_output_raises(tmp_path, name, line, text):
    write_typical(tmp_path)
    garble(tmp_path / name, line, text)
    with pytest.raises(amp_eval.EvaluationError):
        amp_eval.collect_points(tmp_path)


def test_missing_output_raises(tmp_path):
    write_typical(tmp_path)
    (tmp_path / "typical_feedback_second1.txt").unlink()
    with pytest.raises(amp_eval.EvaluationError, match="no such file"):
        amp_eval.collect_points(tmp_path)


def test_loop_that_never_crosses_raises(tmp_path):
    write_typical(tmp_path)
    write_case(tmp_path, 0, "fast", two_pole(FREQ, 0.5, 1e4, 5e6), two_pole(FREQ, 200.0, 1e4, 2e7))
    with pytest.raises(amp_eval.EvaluationError, match="pass gate"):
        amp_eval.collect_points(tmp_path)


def test_ngspice_error_lines_raise():
    amp_eval.check_log("Note: Dynamic gmin stepping completed\n", 0, "log")
    with pytest.raises(amp_eval.EvaluationError, match="Timestep too small"):
        amp_eval.check_log("doAnalyses: OP:  Timestep too small; cause unrecorded.\n", 0, "log")
    with pytest.raises(amp_eval.EvaluationError, match="exit code 1"):
        amp_eval.check_log("", 1, "log")


def test_garbled_simulator_output_fails_the_evaluation(tmp_path, monkeypatch):
    # A stand-in for ngspice that exits cleanly but writes nonsense.
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Circuit: garbled'\necho 'x y z' > typical_op0.txt\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ.get('PATH', '')}")
    monkeypatch.setattr(amp_eval.kit, "header", lambda corner: f"* {corner}\n")
    with pytest.raises(amp_eval.EvaluationError, match="typical_op0.txt"):
        amp_eval.evaluate(VALUES, tmp_path / "work")
