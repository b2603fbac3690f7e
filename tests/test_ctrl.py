# abbacap control logic tests

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "abbacap_ctrl.sv"]


def compile_image(tmp_path, top, extra):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed"
    image = tmp_path / f"{top}.vvp"
    command = [iverilog, "-g2012", "-Wall", "-s", top, "-o", str(image),
               *map(str, SOURCES), *map(str, extra)]
    print(" ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, "iverilog failed"
    return image


def test_cosim_image_builds(tmp_path):
    image = compile_image(tmp_path, "abbacap_cosim", [ROOT / "rtl" / "abbacap_cosim.sv"])
    assert image.stat().st_size > 0


def test_ctrl_testbench(tmp_path):
    image = compile_image(tmp_path, "ctrl_tb", [ROOT / "tests" / "ctrl_tb.sv"])
    vvp = shutil.which("vvp")
    assert vvp, "vvp is not installed"
    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                            timeout=300, cwd=tmp_path)
    print(result.stdout + result.stderr)

    found = re.search(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert found, "testbench did not report"
    assert int(found.group(1)) == 0
    assert result.returncode == 0


def vector_widths(text):
    widths = {}
    for direction, high, name in re.findall(r"(input|output)\s+logic\s+\[(\d+):0\]\s+(\w+)", text):
        widths[name] = int(high) + 1
    return widths


def bridge_groups(text):
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(r"^alogic\s+\[([^\]]*)\]\s*\[([^\]]*)\]", joined, re.MULTILINE)
    assert found, "no d_cosim instance in the control subcircuit"
    return found.group(1).split(), found.group(2).split()


def test_cosim_vectors_fit_shim():
    widths = vector_widths((ROOT / "rtl" / "abbacap_cosim.sv").read_text())
    print(f"cosim vectors: {widths}")
    assert set(widths) == {"inputs", "controls", "word"}
    assert all(width <= 32 for width in widths.values())

    inputs, outputs = bridge_groups((ROOT / "rtl" / "abbacap_ctrl.spice").read_text())
    print(f"bridge nodes: {len(inputs)} in, {len(outputs)} out")
    assert len(inputs) == widths["inputs"]
    assert len(outputs) == widths["controls"] + widths["word"]
    assert outputs[:2] == ["rst_d", "rstw_d"]
    assert "rfsh_d" in outputs


def test_bridge_parser_rejects_missing_instance():
    try:
        bridge_groups("* no logic here\n")
    except AssertionError:
        return
    raise AssertionError("a netlist without d_cosim was accepted")


def subcircuit_ports(text):
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(r"^\.subckt\s+abbacap_ctrl\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    assert found, "no abbacap_ctrl subcircuit"
    return found.group(1).split()


def test_subcircuit_port_order():
    ports = subcircuit_ports((ROOT / "rtl" / "abbacap_ctrl.spice").read_text())
    print(f"subcircuit ports: {' '.join(ports)}")
    assert ports[:5] == ["CLK", "RST_N", "EN", "RANGE", "COMP"]
    assert ports[ports.index("BL0") + 1:ports.index("CODE10")] == ["PD"]
    assert ports[-3:] == ["VALID", "VDD", "VSS"]
    assert len(ports) == 5 + 26 + 12 + 2


def test_pd_is_last_control_bridge():
    inputs, outputs = bridge_groups((ROOT / "rtl" / "abbacap_ctrl.spice").read_text())
    print(f"inputs {inputs}, last control {outputs[25]}")
    assert inputs == ["clk_d", "rst_n_d", "en_d", "range_d", "comp_d"]
    assert outputs[24:26] == ["bl0_d", "pd_d"]
    assert outputs[26] == "code10_d"


def test_port_parser_rejects_missing_subcircuit():
    try:
        subcircuit_ports("* no subcircuit\n")
    except AssertionError:
        return
    raise AssertionError("a netlist without the subcircuit was accepted")
