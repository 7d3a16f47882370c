"""layout/common.py: each of the kit's PCells is made in a process with a temporary folder of its own.

The kit's PCell library writes its preprocessed modules to fixed names in the temporary folder and
removes them after loading, so two drawings at once could remove each other's file."""
import os
import pathlib
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import common  # noqa: E402


def test_each_pcell_process_has_its_own_temporary_folder(tmp_path, monkeypatch):
    seen = []

    def run(args, check, env):
        folder = env["TMPDIR"]
        seen.append((folder, os.path.isdir(folder), args[2], check))
        raise SystemExit("stop here")  # nothing to read back

    monkeypatch.setattr(common.subprocess, "run", run)
    common.start("lib", "top", str(tmp_path / "out.gds"))
    for width in ("1u", "2u"):
        with pytest.raises(SystemExit):
            common.pcell("ntap1", w=width, l="5u")
    (first, first_there, name, check), (second, second_there, _, _) = seen
    assert name == "ntap1" and check
    assert first_there and second_there
    assert first != second
    assert os.path.dirname(first) == tempfile.gettempdir()
    assert not os.path.exists(first) and not os.path.exists(second)


def test_pcells_drawn_at_once(tmp_path):
    """Six drawings of the same PCell at once, each in a process of its own as make test's faults are.

    The old script passed this case too in the run that tried it (the collision fires about once
    in six such drawings), so the case above, not this one, is the one that fails without the fix."""
    code = ("import sys; sys.path.insert(0, {layout!r}); import common; "
            "common.start('lib', 'top', sys.argv[1]); common.place(common.pcell('ntap1', w='1u', l='5u'), 0, 0); "
            "common.write()")
    code = code.format(layout=str(pathlib.Path(common.__file__).parent))

    def draw(index):
        out = tmp_path / str(index) / "top.gds"
        return subprocess.run([sys.executable, "-c", code, str(out)], capture_output=True, text=True)

    with ThreadPoolExecutor(6) as pool:
        results = list(pool.map(draw, range(6)))
    assert [result.returncode for result in results] == [0] * 6, [result.stderr[-400:] for result in results]
