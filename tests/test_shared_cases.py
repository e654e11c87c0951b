"""The cases given under shared/cases: each is copied unchanged into tests/fixtures/cases/<case>/ and run
by a test, so CI runs every one of them on a clone with or without shared/ beside it.

- every case folder of shared/cases (where it is present) has its copy here, equal file by file;
- c-seed-cites: every reference document a committed page cites must be one that the shared reference
  folder holds; its check.py runs on the committed pages against the seed documents (shared/seeds, else
  the committed copy), and must flag a page that cites a file the folder does not hold.
"""
import shutil
import subprocess
import sys
from pathlib import Path


from conftest import FIXTURE_SEEDS, REPO, SHARED_SEEDS

SHARED_CASES = REPO.parent / "shared" / "cases"
CASES = REPO / "tests" / "fixtures" / "cases"


def _files(d: Path) -> dict:
    return {str(p.relative_to(d)): p.read_bytes() for p in sorted(d.rglob("*")) if p.is_file()}


def test_every_shared_case_has_an_equal_copy_under_tests_fixtures_cases():
    """Where shared/ lies beside the clone (CI's own layout); without it the copies stand alone."""
    assert [p.name for p in CASES.iterdir() if p.is_dir()], "no case copies in tests/fixtures/cases"
    for case in sorted(p for p in SHARED_CASES.iterdir() if p.is_dir()) if SHARED_CASES.is_dir() else []:
        mine = CASES / case.name
        assert mine.is_dir(), f"case {case.name} of shared/cases has no copy in tests/fixtures/cases"
        have = _files(mine)
        for name, data in _files(case).items():
            assert have.get(name) == data, f"tests/fixtures/cases/{case.name}/{name} is not shared/cases' copy"


def _seed_cites(tmp_path: Path, pages: dict) -> subprocess.CompletedProcess:
    """check.py of c-seed-cites on a project laid out as it wants (PROJECT/doc, PROJECT/README.md,
    PROJECT/../shared/seeds), with the committed pages (or the pages given) and the seed documents."""
    root = tmp_path / "project"
    (root / "doc").mkdir(parents=True)
    for name, text in pages.items():
        (root / name).write_text(text)
    seeds = SHARED_SEEDS if SHARED_SEEDS.is_dir() else FIXTURE_SEEDS
    shutil.copytree(seeds, tmp_path / "shared" / "seeds")
    return subprocess.run([sys.executable, str(CASES / "c-seed-cites" / "check.py"), str(root)],
                          capture_output=True, text=True)


def _committed_pages() -> dict:
    pages = {f"doc/{p.name}": p.read_text() for p in sorted((REPO / "doc").glob("*.md"))}
    pages["README.md"] = (REPO / "README.md").read_text()
    return pages


def test_case_c_seed_cites_every_cited_reference_document_is_in_the_shared_folder(tmp_path):
    r = _seed_cites(tmp_path, _committed_pages())
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.strip().endswith("0 citation(s) of missing reference files"), r.stdout


def test_case_c_seed_cites_flags_a_page_that_cites_a_file_the_folder_does_not_hold(tmp_path):
    pages = _committed_pages()
    pages["doc/dk_col4_conv.md"] += "\nFrom `shared/seeds/no-such-paper.txt`.\n"
    r = _seed_cites(tmp_path, pages)
    assert r.returncode == 1 and "no-such-paper.txt" in r.stdout, r.stdout + r.stderr
