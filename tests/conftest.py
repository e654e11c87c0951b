"""Shared fixtures: the repository root, the build root, the default spec, the project's Python."""
import os
import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

# The seed papers: shared/seeds beside the clone (as CI lays it), else the committed copy in
# tests/fixtures/seeds (test_datasheet checks the two agree wherever shared/ is present).
SHARED_SEEDS = REPO.parent / "shared" / "seeds"
FIXTURE_SEEDS = REPO / "tests" / "fixtures" / "seeds"
if "DROKEEP_SEEDS" not in os.environ and not SHARED_SEEDS.is_dir():
    os.environ["DROKEEP_SEEDS"] = str(FIXTURE_SEEDS)


def build_root_path() -> Path:
    """build/ under the repository, or $DROKEEP_BUILD (the CLI's default too)."""
    env = os.environ.get("DROKEEP_BUILD")
    return Path(env) if env else REPO / "build"


@pytest.fixture(scope="session")
def repo_root() -> Path:
    return REPO


@pytest.fixture(scope="session")
def build_root() -> Path:
    p = build_root_path()
    p.mkdir(parents=True, exist_ok=True)
    return p


@pytest.fixture(scope="session")
def spec_path() -> Path:
    from drokeep import spec
    return spec.DEFAULT


@pytest.fixture(scope="session")
def spec(spec_path):
    from drokeep import spec as S
    return S.load(spec_path)


@pytest.fixture(scope="session")
def library():
    """Every column of the library (specs/col4_conv.yaml first, the default)."""
    from drokeep import spec as S
    return S.library([S.load(p) for p in S.LIBRARY])


@pytest.fixture(scope="session")
def python() -> str:
    """The interpreter running the tests (the project's venv under make test)."""
    return sys.executable


@pytest.fixture(scope="session")
def built_gds(build_root) -> Path:
    """build/gds with every column's GDS; `make test` builds it before pytest, a bare pytest run
    builds it here (under a lock, so parallel test workers build it once)."""
    import fcntl
    import subprocess
    from drokeep import spec as S
    gds = build_root / "gds"
    with open(build_root / ".build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not all((gds / f"{S.load(p).name}.gds").is_file() for p in S.LIBRARY):
            specs = [x for p in S.LIBRARY for x in ("--spec", str(p))]
            r = subprocess.run([sys.executable, "-m", "drokeep", "build", *specs, "--out", str(build_root)],
                               cwd=REPO, capture_output=True, text=True)
            assert r.returncode == 0, f"python -m drokeep build failed:\n{r.stdout}{r.stderr}"
    files = sorted(gds.glob("*.gds"))
    assert files, f"no GDS in {gds}"
    return gds


# ---- spreading the test files over the workers, and their wall time --------------------------------
# `make test` runs pytest-xdist with --dist loadfile: a file's tests run on one worker, so its module
# fixtures are made once.  The files below hold module fixtures made per column (a parametrized
# fixture whose ids name the column: col4, col8_conv, ...); there each column's tests form a unit of
# their own, so the columns of one slow file run on several workers.  (xdist's own loadgroup cannot
# do this under pytest 9: it renames items through an attribute pytest 9 no longer reads.)
SPLIT_BY_COLUMN = ("tests/test_pex.py", "tests/test_function.py", "tests/test_bench.py",
                   "tests/test_datasheet.py", "tests/test_char.py", "tests/test_lib_benches.py",
                   "tests/test_pulse.py")
_COLUMN_ID = re.compile(r"\[(?:.*\W)?(col\d+)(?:_conv)?(?:\W.*)?\]$")


def scheduling_unit(nodeid: str) -> str:
    """The unit a test is scheduled with: its file, or its file and column in SPLIT_BY_COLUMN."""
    f = nodeid.split("::", 1)[0]
    m = _COLUMN_ID.search(nodeid) if f in SPLIT_BY_COLUMN else None
    return f"{f}::{m.group(1)}" if m else f


# The units that take longest, longest first: a worker that asks for work gets the first of these still
# waiting, then the rest in xdist's order.  On two workers a long unit handed out last runs alone at the
# end while the other worker waits; handed out first, the short units fill in beside it.  An order only:
# nothing is skipped or cut.  The order is that of the units' summed setup, call and teardown in
# `make pytest JOBS=2` under `taskset -c 0,1` at 180d5ec (--durations=0), test_datasheet's units scaled
# by 0.55 for their benches' 5 ps step (the file's tests summed 633 s at 5 ps on 3 workers, 1147 s at
# 2 ps in the 8-core CI of the same commit).
SLOW_UNITS = ("tests/test_signoff.py", "tests/test_lib_benches.py::col32", "tests/test_datasheet.py::col32",
              "tests/test_block.py", "tests/test_pex.py::col32", "tests/test_pulse.py::col32",
              "tests/test_lib_benches.py::col20", "tests/test_lib_benches.py::col16",
              "tests/test_datasheet.py::col20", "tests/test_pex.py::col20", "tests/test_function.py::col32",
              "tests/test_char.py::col32", "tests/test_datasheet.py::col16", "tests/test_datasheet.py::col8",
              "tests/test_bench.py", "tests/test_netlist_order.py", "tests/test_lib_benches.py::col4")


def next_unit(waiting) -> str:
    """The unit to hand out next among those waiting (in collection order): the first of SLOW_UNITS
    still waiting, else the first waiting."""
    rank = {u: n for n, u in enumerate(SLOW_UNITS)}
    return min(waiting, key=lambda u: rank.get(u, len(rank)))


def pytest_xdist_make_scheduler(config, log):
    if config.getvalue("dist") != "loadfile":
        return None
    from xdist.scheduler import LoadScopeScheduling

    class ColumnScheduling(LoadScopeScheduling):
        def _split_scope(self, nodeid):
            return scheduling_unit(nodeid)

        def _assign_work_unit(self, node):
            # the next unit to the front of the queue; xdist hands out the front
            self.workqueue.move_to_end(next_unit(list(self.workqueue)), last=False)
            super()._assign_work_unit(node)

    return ColumnScheduling(config, log)


_FILE_SECONDS = {}


def pytest_runtest_logreport(report):
    # setup, call and teardown of every test, added up per file (on the controller under xdist)
    f = report.nodeid.split("::")[0]
    _FILE_SECONDS[f] = _FILE_SECONDS.get(f, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    if not _FILE_SECONDS:
        return
    tr = terminalreporter
    tr.write_sep("=", "wall time of each test file (setup + call + teardown of its tests)")
    for f, s in sorted(_FILE_SECONDS.items(), key=lambda kv: -kv[1]):
        tr.write_line(f"{s:9.1f} s  {f}")
