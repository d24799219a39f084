"""Netlist substitution and result reading of the amplifier evaluation, without ngspice."""

import math
import os
import pathlib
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
    "retention_follower_fingers": 31.6,
    "retention_follower_l_um": 0.301,
    "retention_follower_units": 37.4,
}

CASES = pathlib.Path(__file__).parent / "cases" / "amp_eval"
CELLS = {name: (CASES / f"{name}.spice").read_text() for name in ("error_amp", "core", "pass_stage", "pandrop")}
CELLS.update({"bias_bank": "* bias\n", "divider": "* divider\n", "soft_start": "* soft-start\n"})
AMP, PASS = CELLS["error_amp"], CELLS["pass_stage"]

EXPECTED_AMP = {
    "XMT": "XMT CS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "XMN": "XMN D1 INN CS VIN sky130_fd_pr__pfet_01v8 w=80 l=0.3 ad=23.2 as=23.2 pd=160.58 ps=160.58",
    "XMP": "XMP X INP CS VIN sky130_fd_pr__pfet_01v8 w=80 l=0.3 ad=23.2 as=23.2 pd=160.58 ps=160.58",
    "XML1": "XML1 D1 D1 NS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58",
    "XML2": "XML2 X D1 NS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58",
    "XMS": "XMS NS RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "XMF": "XMF GATE_FAST PFOL VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "XFF": "XFF GATE_FAST X DF GATE_FAST sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=40 "
           "ad=2.32 as=2.32 pd=16.58 ps=16.58",
    "XMM": "XMM DF FAST_ON VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58",
    "XMR": "XMR GATE_RET PRET VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=37 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "XFR": "XFR GATE_RET X DR GATE_RET sky130_fd_pr__pfet_01v8 w=16 l=0.3 m=32 "
           "ad=4.64 as=4.64 pd=32.58 ps=32.58",
    "XMMR": "XMMR DR RET_ON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "XPG": "XPG GATE_FAST FAST_ON VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "XPGR": "XPGR GATE_RET RET_ON VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "XPD1": "XPD1 GATE_FAST PDG PDS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "XPD2": "XPD2 PDS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=10",
}

EXPECTED_PASS = {
    "XMP": "XMP VOUT GATE_FAST VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=250 ad=2.9 as=2.9 pd=20.58 ps=20.58",
    "XMSN": "XMSN SENSE GATE_FAST VIN VIN sky130_fd_pr__pfet_01v8 w=6.25 l=0.18 "
            "ad=1.81 as=1.81 pd=13.08 ps=13.08",
    "XMR": "XMR VOUT GATE_RET VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=500 ad=2.9 as=2.9 pd=20.58 ps=20.58",
    "XCC": "XCC VOUT CZ sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47",
    "XRZ": "XRZ CZ X VSS sky130_fd_pr__res_high_po w=0.69 l=3.13",
    "XMC": "XMC VOUT OVR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=200 ad=0.29 as=0.29 pd=2.58 ps=2.58",
}

INSTANCES = {"error_amp": "xcore.xamp", "pass_stage": "xpass"}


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
    texts, ports, instances = amp_eval.write_cells(VALUES, tmp_path)
    for name in ("error_amp", "pass_stage"):
        assert (tmp_path / f"{name}.spice").read_text() == texts[name]
    assert (tmp_path / "core.spice").read_text() == amp_eval.SNAPSHOT["core"]
    for cell, expected in (("error_amp", EXPECTED_AMP), ("pass_stage", EXPECTED_PASS)):
        source = device_lines(amp_eval.SNAPSHOT[cell])
        sized = device_lines(texts[cell])
        for name in amp_eval.device_changes(VALUES)[cell]:
            assert parameters(sized[name]) == parameters(expected[name]), name
            assert nodes(sized[name]) == nodes(source[name]), name
    assert instances == INSTANCES
    assert {"FAST_AMP", "FAST_PASS", "RET_AMP", "RET_PASS", "FB_DIV", "FB_AMP"} <= set(ports)


def test_cells_come_from_the_snapshot(tmp_path):
    cells = dict(CELLS)
    amp_eval.write_cells(VALUES, tmp_path, cells)
    assert (tmp_path / "divider.spice").read_text() == "* divider\n"
    assert (tmp_path / "core.spice").read_text() == CELLS["core"]
    assert device_lines((tmp_path / "error_amp.spice").read_text()) == EXPECTED_AMP
    assert (tmp_path / "loop.spice").read_text() == CELLS["pandrop"]
    del cells["core"]
    with pytest.raises(amp_eval.EvaluationError, match="cells/core.spice"):
        amp_eval.write_cells(VALUES, tmp_path, cells)


def test_present_pass_stage_values_give_the_drawn_geometry():
    assert amp_eval.mim_side(2.471e-12) == 35.0
    assert amp_eval.rz_geometry(997.4) == (1.0, 1)


def test_small_rz_is_split_into_parallel_units():
    assert amp_eval.rz_geometry(500.0) == (1.01, 2)
    changes = amp_eval.device_changes(dict(VALUES, rz_kohm=0.5))
    line = device_lines(amp_eval.substitute(PASS, changes["pass_stage"]))["XRZ"]
    assert line == "XRZ CZ X VSS sky130_fd_pr__res_high_po w=0.69 l=1.01 m=2"


def test_missing_device_or_value_raises():
    changes = amp_eval.device_changes(VALUES)
    with pytest.raises(amp_eval.EvaluationError, match="no device XFR"):
        amp_eval.substitute(AMP.replace("XFR ", "XFQ "), changes["error_amp"], "error_amp")
    with pytest.raises(amp_eval.EvaluationError, match="retention_follower_l_um"):
        amp_eval.device_changes({key: value for key, value in VALUES.items() if key != "retention_follower_l_um"})


# Hierarchy and breaks

def test_feedback_break_follows_inn_through_core():
    ports, instances = amp_eval.feedback_break(CELLS["pandrop"], CELLS["core"], AMP)
    assert ports == ["VIN", "VSS", "VREF", "IBIAS", "EN", "MODE", "VOUT", "RET_AMP", "RET_PASS",
                     "FAST_AMP", "FAST_PASS", "OVR_PASS", "OVR_AMP", "FB_AMP", "FB_DIV"]
    assert instances == INSTANCES


def test_feedback_break_refuses_a_broken_hierarchy():
    top, core = CELLS["pandrop"], CELLS["core"]
    with pytest.raises(amp_eval.EvaluationError, match="not a port of core"):
        amp_eval.feedback_break(top, core.replace("INP FBK X", "INP FBQ X", 1), AMP)
    with pytest.raises(amp_eval.EvaluationError, match="is not the port FB_AMP"):
        amp_eval.feedback_break(top.replace("VREF_SS FB_AMP X", "VREF_SS FB_DIV X"), core, AMP)
    with pytest.raises(amp_eval.EvaluationError, match="exactly one core"):
        amp_eval.feedback_break(top.replace(" core\n", " core_x\n"), core, AMP)
    with pytest.raises(amp_eval.EvaluationError, match="no .subckt core"):
        amp_eval.feedback_break(top, "* empty\n", AMP)


def test_bench_ties_the_ports_by_name():
    ports, _ = amp_eval.feedback_break(CELLS["pandrop"], CELLS["core"], AMP)
    assert amp_eval.dut_line(ports) == ("XDUT vin 0 vref ibias en mode vout ret_amp ret_pass "
                                        "fast_amp fast_pass ovr ovr fb_amp fb pandrop_loop")
    with pytest.raises(amp_eval.EvaluationError, match="does not drive: CLAMP"):
        amp_eval.dut_line(ports + ["CLAMP"])
    with pytest.raises(amp_eval.EvaluationError, match="ret_pass"):
        amp_eval.dut_line([port for port in ports if port != "RET_PASS"])


def deck_for(cases, loops=True):
    texts = {"error_amp": AMP, "pass_stage": PASS}
    models = amp_eval.device_models(texts)
    ports, instances = amp_eval.feedback_break(CELLS["pandrop"], CELLS["core"], AMP)
    return amp_eval.bench("tt", cases, loops, ports, instances, models, "typical").splitlines()


def case_lines(deck, index):
    start = deck.index(next(line for line in deck if line.startswith(f"* case {index},")))
    end = next((i for i in range(start + 1, len(deck)) if deck[i].startswith("* case ")), len(deck))
    return deck[start:end]


def test_bench_breaks_the_active_gate_of_each_mode():
    deck = deck_for(amp_eval.POINTS)
    assert deck[0] == "Pandrop amplifier sizing at tt"
    assert "set num_threads=1" in deck
    assert sum(line.startswith("ac dec") for line in deck) == 4 * len(amp_eval.POINTS)
    fast, retention = case_lines(deck, 1), case_lines(deck, 3)
    assert fast[1:3] == ["alter @VMODES[dc] = vdd_level", "alter @ILREF[dc] = 0.005"]
    assert retention[1:3] == ["alter @VMODES[dc] = 0", "alter @ILREF[dc] = 0.0002"]
    assert [line for line in fast if line.startswith("wrdata typical_fast")] == [
        "wrdata typical_fast_first1.txt v(fast_pass) i(VIF)",
        "wrdata typical_fast_second1.txt v(fast_pass) i(VIF)"]
    assert [line for line in retention if line.startswith("wrdata typical_retention")] == [
        "wrdata typical_retention_first3.txt v(ret_pass) i(VIR)",
        "wrdata typical_retention_second3.txt v(ret_pass) i(VIR)"]
    assert not any("VIR" in line for line in fast) and not any("VIF" in line for line in retention)

    # the first run drives the series source, the second the current source
    first = fast.index("wrdata typical_fast_first1.txt v(fast_pass) i(VIF)")
    assert fast[first - 3:first] == ["alter @VIF[acmag] = 1", "alter @IIF[acmag] = 0", "ac dec 40 10 1g"]
    second = fast.index("wrdata typical_fast_second1.txt v(fast_pass) i(VIF)")
    assert fast[second - 3:second] == ["alter @IIF[acmag] = 1", "alter @VIF[acmag] = 0", "ac dec 40 10 1g"]
    assert "wrdata typical_feedback_second1.txt v(fb_amp) i(VX)" in fast


def test_bench_reads_the_amplifying_devices_of_each_mode():
    deck = deck_for(amp_eval.POINTS)
    fast, retention = "\n".join(case_lines(deck, 0)), "\n".join(case_lines(deck, 2))
    assert "let amp_xff_vds = @m.xdut.xcore.xamp.xff.msky130_fd_pr__pfet_01v8[vds]" in fast
    assert "let pass_xmp_vdsat = @m.xdut.xpass.xmp.msky130_fd_pr__pfet_01v8[vdsat]" in fast
    assert "let amp_xml2_vds = @m.xdut.xcore.xamp.xml2.msky130_fd_pr__nfet_01v8[vds]" in retention
    assert "let amp_xfr_vdsat = @m.xdut.xcore.xamp.xfr.msky130_fd_pr__pfet_01v8[vdsat]" in retention
    assert "let pass_xmr_vds = @m.xdut.xpass.xmr.msky130_fd_pr__pfet_01v8[vds]" in retention
    for name in ("amp_xfr", "amp_xmr", "pass_xmr"):
        assert name not in fast
    for name in ("amp_xff", "amp_xmf", "pass_xmp"):
        assert name not in retention
    assert "xpd1" not in fast + retention


def test_checks_take_operating_points_only():
    deck = deck_for(amp_eval.CHECKS, loops=False)
    assert not any(line.startswith("ac ") for line in deck)
    assert sum(line == "op" for line in deck) == 2
    assert "wrdata typical_op1.txt" in "\n".join(case_lines(deck, 1))


def test_a_follower_that_is_not_a_core_mosfet_raises():
    with pytest.raises(amp_eval.EvaluationError, match="XFR is"):
        lvt = AMP.replace("sky130_fd_pr__pfet_01v8 w=16 l=0.25", "sky130_fd_pr__pfet_01v8_lvt w=16 l=0.25")
        amp_eval.device_models({"error_amp": lvt, "pass_stage": PASS})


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


def write_operating_point(path, mode, vdsat=None):
    """An operating point file with every device at |V_DS| 0.3 V, vdsat 0.05 V unless given by label."""
    vdsat = vdsat or {}
    names = ["fast_pass", "i(VSUP)", "i(VLOAD)", "v(vout)", "v(xdut.x)", f"v({amp_eval.PROBES[mode][0]})"]
    values = [1.1, -1.6e-4, 1e-4, 1.2, 0.6, 1.1]
    for cell, device in amp_eval.amplifying(mode):
        name = amp_eval.label(cell, device)
        names += [f"{name}_vds", f"{name}_vdsat"]
        values += [-0.3, vdsat.get(name, 0.05)]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value: .8e}" for value in values) + "\n")


def write_probe(folder, wire, index, ratio, prefix="typical"):
    """The two runs of a Norton probe model whose return ratio is ratio."""
    node, source, _ = amp_eval.PROBES[wire]
    y_left = np.full(len(FREQ), 1e-5 + 0j)
    y_right = 1e-5 + 2j * math.pi * FREQ * 1e-12
    gain = -ratio * (y_left + y_right)
    v_r1, i_1, v_r2, i_2 = loop.two_runs(y_left, y_right, gain)
    write_wrdata(folder / f"{prefix}_{wire}_first{index}.txt", {f"v({node})": v_r1, f"i({source})": -i_1})
    write_wrdata(folder / f"{prefix}_{wire}_second{index}.txt", {f"v({node})": v_r2, f"i({source})": -i_2})


def write_case(folder, index, mode, gate_loop, feedback_loop):
    write_operating_point(folder / f"typical_op{index}.txt", mode)
    write_probe(folder, mode, index, gate_loop)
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
    assert (point["x_v"], point["gate_v"]) == (0.6, 1.1)


def test_each_mode_reads_its_own_gate(tmp_path):
    # The fast gate crosses near 790 kHz with 52 deg, the retention gate near 60 kHz with
    # 90 deg, so a swap or a shared file shows in both figures.
    write_typical(tmp_path)
    poles = {"fast": (1e4, 1e2, 1e6), "retention": (600.0, 1e2, 1e7)}
    write_probe(tmp_path, "fast", 0, two_pole(FREQ, *poles["fast"]))
    write_probe(tmp_path, "retention", 2, two_pole(FREQ, *poles["retention"]))
    result = amp_eval.collect_points(tmp_path)
    for mode, crossover, margin in (("fast", 7.86e5, 51.8), ("retention", 6.0e4, 89.6)):
        point = result[mode]["light"]
        assert point["crossings_hz"] == [pytest.approx(crossover, rel=0.01)]
        assert point["pm_deg"] == [pytest.approx(margin, abs=0.5)]
        assert abs(two_pole(point["crossings_hz"][0], *poles[mode])) == pytest.approx(1.0, rel=0.01)


def test_unsaturated_devices_are_named(tmp_path):
    write_typical(tmp_path)
    write_operating_point(tmp_path / "typical_op2.txt", "retention", {"amp_xfr": 0.4, "pass_xmr": 0.3})
    point = amp_eval.collect_points(tmp_path)["retention"]["light"]
    assert not point["saturated"]
    assert point["unsaturated"] == ["error_amp.XFR |vds| 0.300 V, vdsat 0.400 V",
                                    "pass_stage.XMR |vds| 0.300 V, vdsat 0.300 V"]
    assert amp_eval.collect_points(tmp_path)["fast"]["light"]["saturated"]


def test_saturation_names_the_pair_side_and_the_cell():
    # XMP is both the pair's X side and the fast pass device; the label keeps them apart.
    table = {f"{amp_eval.label(cell, device)}_{key}": value
             for cell, device in amp_eval.amplifying("fast")
             for key, value in (("vds", -0.3), ("vdsat", 0.05))}
    table["amp_xmp_vdsat"] = -0.31
    assert amp_eval.saturation(table, "fast", "op") == ["error_amp.XMP |vds| 0.300 V, vdsat 0.310 V"]
    table["amp_xmp_vdsat"], table["pass_xmp_vds"] = 0.05, 0.04
    assert amp_eval.saturation(table, "fast", "op") == ["pass_stage.XMP |vds| 0.040 V, vdsat 0.050 V"]
    del table["amp_xff_vds"]
    with pytest.raises(amp_eval.EvaluationError, match="no vector amp_xff_vds"):
        amp_eval.saturation(table, "fast", "op")


def test_checks_are_read_in_their_own_mode(tmp_path):
    write_operating_point(tmp_path / "checks_op0.txt", "fast", {"amp_xff": 0.5})
    write_operating_point(tmp_path / "checks_op1.txt", "retention")
    checks = amp_eval.collect_checks(tmp_path)
    assert [check["name"] for check in checks] == ["ff_hot_1v98_fast_100ua", "ff_hot_1v98_retention_1ua"]
    assert [check["saturated"] for check in checks] == [False, True]
    assert checks[0]["unsaturated"] == ["error_amp.XFF |vds| 0.300 V, vdsat 0.500 V"]
    write_operating_point(tmp_path / "checks_op0.txt", "fast")
    write_operating_point(tmp_path / "checks_op1.txt", "retention", {"pass_xmr": 0.5})
    assert [check["saturated"] for check in amp_eval.collect_checks(tmp_path)] == [True, False]
    write_operating_point(tmp_path / "checks_op1.txt", "fast")
    with pytest.raises(amp_eval.EvaluationError, match="no vector"):
        amp_eval.collect_checks(tmp_path)


def garble(path, line, text):
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name, line, text", [
    ("typical_op1.txt", 1, "Error: no such vector"),
    ("typical_op1.txt", 1, " nan " * 3),
    ("typical_retention_first2.txt", 40, "1.0e+03 garbage 2.0e-01"),
    ("typical_fast_second0.txt", 5, "1.0e+01 nan nan nan nan"),
    ("typical_fast_first1.txt", 0, "frequency v(ret_pass) v(ret_pass) i(VIR) i(VIR)"),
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
    with pytest.raises(amp_eval.EvaluationError, match="fast gate"):
        amp_eval.collect_points(tmp_path)


def test_ngspice_error_lines_raise():
    amp_eval.check_log("Note: Dynamic gmin stepping completed\n", 0, "log")
    with pytest.raises(amp_eval.EvaluationError, match="Timestep too small"):
        amp_eval.check_log("doAnalyses: OP:  Timestep too small; cause unrecorded.\n", 0, "log")
    with pytest.raises(amp_eval.EvaluationError, match="exit code 1"):
        amp_eval.check_log("", 1, "log")


@pytest.mark.parametrize("script, match", [
    ("echo 'x y z' > typical_op0.txt", "typical_op0.txt: expected a header and one row"),
    ("true", "typical_op0.txt: no such file"),
])
def test_bad_simulator_output_fails_the_evaluation(tmp_path, monkeypatch, script, match):
    # A stand-in for ngspice that exits cleanly but writes nonsense or nothing.
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\necho 'Circuit: garbled'\n{script}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ.get('PATH', '')}")
    monkeypatch.setattr(amp_eval.kit, "header", lambda corner: f"* {corner}\n")
    with pytest.raises(amp_eval.EvaluationError, match=match):
        amp_eval.evaluate(VALUES, tmp_path / "work")
