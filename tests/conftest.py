"""Shared fixtures: the repository root, the build root, the default spec, the project's Python."""
import os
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
