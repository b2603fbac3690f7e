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
