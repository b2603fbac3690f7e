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
