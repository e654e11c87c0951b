"""The requirement, item by item: doc/requirement.md says of every item of shared/SPEC.md whether it is
built (and which tests check it) or not (and which row of UNMET.md lists it), so that what is built and
what is not together cover the requirement.

The requirement's items: each bullet, numbered part and sub-bullet of its newest message, and each
sentence of its paragraphs; a heading line (Inputs, Proof, ...) is none.  The copy
tests/fixtures/SPEC.md (copied with `cp ../shared/SPEC.md tests/fixtures/SPEC.md`) stands in where no
shared/ lies beside the clone; where it does, the two must be equal.
"""
import re
import subprocess

from conftest import REPO

SPEC_COPY = REPO / "tests" / "fixtures" / "SPEC.md"
SHARED_SPEC = REPO.parent / "shared" / "SPEC.md"
CHECKLIST = REPO / "doc" / "requirement.md"
UNMET = REPO / "UNMET.md"
STATUS = ("built", "partly", "not built")


def items(text: str) -> list:
    body = text.split("\n## ")[-1].split("\n", 1)[1]
    out = []
    for ln in body.splitlines():
        s = ln.strip()
        if not s:
            continue
        m = re.match(r"^(?:- |\d+\. )(.*)$", s)
        if m:
            out.append(m.group(1).strip())
        elif re.fullmatch(r"[A-Z][\w ,]*", s):
            continue
        else:
            out += [x.strip() for x in re.split(r"(?<=\.)\s+(?=[A-Z])", s) if x.strip()]
    return out


def checklist(text: str) -> list:
    """[(number, quote, status, where)] of the checklist's table."""
    rows = []
    for ln in text.splitlines():
        m = re.fullmatch(r"\| (\d+) \| (.+?) \| (built|partly|not built|[^|]*) \| (.*) \|", ln)
        if m:
            rows.append((int(m.group(1)), m.group(2), m.group(3), m.group(4)))
    return rows


def unmet_rows(text: str) -> list:
    """The row names of UNMET.md's table of parts not built."""
    part = text.split("## Parts, cells, proofs and faults not built", 1)[1].split("\n## ", 1)[0]
    return [m.group(1) for m in re.finditer(r"^\| ([^|]+?) \| [^|]+ \| [^|]+ \|$", part, re.M)
            if m.group(1) not in ("row", "---")]


def named_tests(where: str) -> list:
    return re.findall(r"\b(test_\w+\.py)::(test_\w+)", where)


def problems(spec_text: str, checklist_text: str, unmet_text: str) -> list:
    """What is wrong with the checklist against the requirement and UNMET.md (empty when right)."""
    out = []
    its, rows, unmet = items(spec_text), checklist(checklist_text), unmet_rows(unmet_text)
    if [r[0] for r in rows] != list(range(1, len(rows) + 1)):
        out.append("the checklist's rows are not numbered 1, 2, ... in order")
    if len(rows) != len(its):
        out.append(f"{len(its)} items in the requirement, {len(rows)} rows in the checklist")
    named = set()
    for item, (n, quote, status, where) in zip(its, rows):
        if quote not in item or (len(quote) < 40 and quote != item):
            out.append(f"row {n} quotes {quote[:50]!r}, not the requirement's item {item[:50]!r}")
        if status not in STATUS:
            out.append(f"row {n}: status {status!r} is none of {STATUS}")
        tests = named_tests(where)
        for f, t in tests:
            path = REPO / "tests" / f
            if not path.is_file() or not re.search(rf"^def {t}\(", path.read_text(), re.M):
                out.append(f"row {n} names {f}::{t}, which does not exist")
        rows_named = re.findall(r"UNMET: ([^;.]+?)(?=;|\.|$)", where)
        named |= set(rows_named)
        for r in rows_named:
            if r not in unmet:
                out.append(f"row {n} names the UNMET row {r!r}, which UNMET.md does not hold")
        if status == "built" and (not tests or rows_named):
            out.append(f"row {n} is built: it names the tests that check it and no UNMET row")
        if status != "built" and not rows_named:
            out.append(f"row {n} is {status}: it names the UNMET row that lists what is missing")
    for r in unmet:
        if r not in named:
            out.append(f"UNMET.md's row {r!r} is named by no item of the checklist")
    return out


def test_the_requirement_copy_is_the_shared_requirement():
    assert SPEC_COPY.is_file(), "no copy of the requirement in tests/fixtures"
    if SHARED_SPEC.is_file():
        assert SPEC_COPY.read_bytes() == SHARED_SPEC.read_bytes(), "tests/fixtures/SPEC.md is not shared/SPEC.md"


def test_every_item_of_the_requirement_is_built_and_checked_or_listed_in_unmet():
    spec = (SHARED_SPEC if SHARED_SPEC.is_file() else SPEC_COPY).read_text()
    bad = problems(spec, CHECKLIST.read_text(), UNMET.read_text())
    assert not bad, "\n".join(bad)


def test_the_items_are_the_bullets_parts_sub_bullets_and_sentences():
    text = ("# x\n\n## 2026-01-01\nIntro one. Intro two.\n\nInputs\n- a bullet.\n1. A part:\n"
            "   - a sub-bullet;\nProof\n- b.\n")
    assert items(text) == ["Intro one.", "Intro two.", "a bullet.", "A part:", "a sub-bullet;", "b."]


def _cases():
    spec = SPEC_COPY.read_text()
    ck, un = CHECKLIST.read_text(), UNMET.read_text()
    built = next(ln for ln in ck.splitlines() if re.match(r"\| \d+ \| .+ \| built \| .*test_", ln))
    unbuilt = next(ln for ln in ck.splitlines() if "| not built |" in ln)
    row = unmet_rows(un)[0]
    return spec, ck, un, built, unbuilt, row


def test_a_new_item_of_the_requirement_without_a_row_fails():
    spec, ck, un, *_ = _cases()
    assert not problems(spec, ck, un)
    assert problems(spec.replace("- UGDN;", "- UGDN;\n  - a new figure;"), ck, un)


def test_a_row_naming_a_test_that_does_not_exist_fails():
    spec, ck, un, built, *_ = _cases()
    assert problems(spec, ck.replace(built, built.replace("::test_", "::test_no_such_", 1)), un)


def test_a_built_row_without_a_test_and_an_unbuilt_row_without_its_unmet_row_fail():
    spec, ck, un, built, unbuilt, _ = _cases()
    bare = re.sub(r"\btest_\w+\.py::test_\w+", "nothing", built)
    assert problems(spec, ck.replace(built, bare), un)
    assert problems(spec, ck.replace(unbuilt, re.sub(r"UNMET: [^;.|]+", "missing", unbuilt)), un)


def test_an_unmet_row_removed_or_named_by_no_item_fails():
    spec, ck, un, _, _, row = _cases()
    line = next(ln for ln in un.splitlines() if ln.startswith(f"| {row} |"))
    assert problems(spec, ck, un.replace(line + "\n", ""))
    assert problems(spec, ck, un.replace(line, line + "\n| a row no item names | x | y |"))


def test_a_row_that_quotes_another_item_or_claims_an_unknown_status_fails():
    spec, ck, un, built, *_ = _cases()
    assert problems(spec, ck.replace(built, built.replace("| built |", "| done |")), un)
    first = next(ln for ln in ck.splitlines() if ln.startswith("| 1 | "))
    assert problems(spec, ck.replace(first, first.replace("Drokeep: pitch-matched", "Drokeep: pitch matched")), un)


def test_no_committed_file_is_a_layout_an_extraction_a_waveform_or_a_routed_result():
    files = subprocess.run(["git", "ls-files"], cwd=REPO, capture_output=True, text=True, check=True).stdout.split()
    assert files, "git ls-files listed nothing"
    bad = [f for f in files if re.search(r"\.(gds|gds2|oas|oasis|raw|vcd|fsdb|spef|def|odb|lyrdb|lvsdb|ext)$", f)
           and not f.startswith("tests/fixtures/")]
    assert not bad, bad
