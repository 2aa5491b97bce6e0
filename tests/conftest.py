import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def run(args, env=None, cwd=ROOT):
    return subprocess.run(args, cwd=cwd, env=env or dict(os.environ), capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The primitives built once from the committed parameters into a folder of the test session."""
    build = tmp_path_factory.mktemp("build")
    for script in ("layout/hbt_array.py", "layout/guard_ring.py"):
        result = run([sys.executable, script, "--build", str(build)])
        assert result.returncode == 0, result.stderr
    return build


@pytest.fixture(scope="session")
def kit_drc_rules():
    """Rule values of the kit's DRC deck, read straight from the kit."""
    from ishlay import kit
    return json.loads(kit.drc_rules_file().read_text())["drc_rules"]


def draw_side_by_side(*commands):
    """Runs generator command lines at once, each into its own folder, and fails on any that exits non-zero."""
    runs = [subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for command in commands]
    for process in runs:
        _, stderr = process.communicate(timeout=600)
        assert process.returncode == 0, stderr
