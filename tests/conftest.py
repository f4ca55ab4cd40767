import importlib.util
import os
import shutil
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# the sources of this tree, not an installed copy, are under test: the fault
# check runs these tests in a patched copy of the project
sys.path.insert(0, str(ROOT))

# a signoff command that writes one run log with the given text, or none

FAKE = """\
#!{python}
import sys
from pathlib import Path
args = sys.argv[1:]
out = Path(args[args.index("--out") + 1])
bench, corner = args[2], args[args.index("--corner") + 1]
log = out / "spec" / bench / corner / "run.log"
log.parent.mkdir(parents=True, exist_ok=True)
content = {content!r}
if content is None:
    sys.exit(0)
log.write_text(content)
"""


def fake_signoff(tmp_path, content):
    script = tmp_path / "bin" / "signoff"
    script.parent.mkdir(exist_ok=True)
    script.write_text(FAKE.format(python=sys.executable, content=content))
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script.parent) + os.pathsep + os.environ["PATH"]


@pytest.fixture
def magic():
    # a drawing test with no Magic must fail, not skip
    assert shutil.which("magic"), "magic is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


def load_script(path, name):
    """A layout script of the tree as a module, so that a test can call its functions."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
