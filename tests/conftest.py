import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be found")
    folder = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isdir(folder):
        pytest.fail(f"{folder} is missing")
    return folder


@pytest.fixture
def ngspice(tmp_path):
    """Runs a deck from tests/cases in a scratch folder; returns its printed figures and folder."""
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck, parameters=None):
        text = open(os.path.join(ROOT, "tests", "cases", deck)).read()
        text = text.replace("../../bench/", os.path.join(ROOT, "bench") + "/")
        if "PDK_MODELS" in text:
            kit = kit_folder()
            text = text.replace("PDK_MODELS", os.path.join(kit, "models"))
            (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(
                f"osdi {kit}/osdi/{name}\n" for name in ("psp103.osdi", "r3_cmc.osdi")))
        for name, value in (parameters or {}).items():
            text = text.replace(f".param {name}=", f".param {name}={value} $ ")
        path = tmp_path / deck
        path.write_text(text)
        result = subprocess.run([program, "-b", str(path)], cwd=tmp_path, capture_output=True,
                                text=True, timeout=120)
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
        figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
        return figures, tmp_path

    return run
