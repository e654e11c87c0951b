"""CI and make's own output.

.ci/tools (which .ci/run calls before the build) checks every tool the project uses: with a PATH that
lacks one of them it stops with one line naming the tool and where it looked, exit non-zero; with the
machine's PATH it passes.  In --check mode it never installs; otherwise it installs what Debian packages
(a stand-in apt-get records the call here) and stops at once on what Debian does not package.  The
README's tool list names the same tools and packages.

`python -m drokeep figures`, the end of `make`, prints one table per column (figure, typ, slow, unit)
whose numbers are the committed Liberty's, read here with a reader of the test's own.
"""
import importlib.machinery
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
TOOLS = REPO / ".ci" / "tools"


def _load_tools():
    loader = importlib.machinery.SourceFileLoader("ci_tools", str(TOOLS))
    spec = importlib.util.spec_from_loader("ci_tools", loader)
    mod = importlib.util.module_from_spec(spec)
    loader.exec_module(mod)
    return mod


CI = _load_tools()
NAMES = [n for n, _p, _u in CI.PROGRAMS]


def run_tools(args=("--check",), **env):
    """.ci/tools with the environment changed by env (None removes a variable)."""
    e = dict(os.environ)
    for k, v in env.items():
        if v is None:
            e.pop(k, None)
        else:
            e[k] = str(v)
    return subprocess.run([sys.executable, str(TOOLS), *args], cwd=REPO, env=e, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def path_without(tmp_path, *left_out) -> Path:
    """A folder of symlinks to every program the check looks for, but those left out."""
    d = tmp_path / "bin"
    d.mkdir()
    for n in NAMES:
        if n in left_out:
            continue
        real = shutil.which(n)
        assert real, f"{n} is not on this machine's PATH"
        (d / n).symlink_to(real)
    return d


def one_line(r) -> str:
    lines = r.stderr.strip().splitlines()
    assert r.returncode == 1 and len(lines) == 1, (r.returncode, r.stdout, r.stderr)
    return lines[0]


# ---------------------------------------------------------------------------------- the tool check

def test_the_check_knows_every_program_the_project_calls():
    """Every program the issue names, every kit.tool("...") and every program a subprocess starts by
    name in drokeep/ and tests/ is on the check's list."""
    want = {"klayout", "magic", "netgen", "ngspice", "openroad", "sta", "yosys", "iverilog", "vvp", "make"}
    called = set()
    for f in list((REPO / "drokeep").rglob("*.py")) + list((REPO / "tests").glob("*.py")):
        t = f.read_text()
        called |= set(re.findall(r'kit\.tool\("([\w-]+)"\)', t))
        called |= set(re.findall(r'subprocess\.run\(\["([\w-]+)"', t))
        m = re.search(r"^TOOLS = \(([^)]*)\)", t, re.M)
        if m:
            called |= set(re.findall(r'"([\w-]+)"', m.group(1)))
    assert want | called <= set(NAMES), sorted((want | called) - set(NAMES))


def test_with_the_machines_path_every_tool_is_found():
    r = run_tools()
    assert r.returncode == 0 and r.stderr == "", r.stderr
    found = [ln.split()[0] for ln in r.stdout.splitlines()]
    assert found[:len(NAMES)] == NAMES
    assert [ln[:11].strip() for ln in r.stdout.splitlines()[len(NAMES):]] == [w for w, _f in CI.OTHERS]


@pytest.mark.parametrize("tool", NAMES)
def test_a_path_lacking_one_tool_stops_with_one_line_naming_it_and_where_it_looked(tmp_path, tool):
    d = path_without(tmp_path, tool)
    r = run_tools(PATH=d)
    line = one_line(r)
    assert line.startswith(f"tools: missing {tool}: not on PATH ({d})"), line
    assert r.stdout == ""
    # with the tool back, the same PATH passes
    (d / tool).symlink_to(shutil.which(tool))
    assert run_tools(PATH=d).returncode == 0


def _fake_apt(tmp_path, bin_dir, provides: dict) -> Path:
    """A stand-in apt-get in bin_dir: records its arguments; `install P` links provides[P]'s program."""
    log = tmp_path / "apt.log"
    ln = shutil.which("ln")                  # the PATH it runs with holds only the tools
    links = "\n".join(f'case " $* " in *" {p} "*) {ln} -s {shutil.which(prog)} {bin_dir}/{prog};; esac'
                      for p, prog in provides.items())
    (bin_dir / "apt-get").write_text(f'#!/bin/sh\necho "$*" >> {log}\n{links}\nexit 0\n')
    (bin_dir / "apt-get").chmod(0o755)
    return log


def test_check_mode_never_installs_a_packaged_tool(tmp_path):
    d = path_without(tmp_path, "ngspice")
    log = _fake_apt(tmp_path, d, {"ngspice": "ngspice"})
    line = one_line(run_tools(PATH=d))
    assert "ngspice" in line and "Debian package ngspice" in line
    assert not log.exists(), "--check called apt-get"


def test_install_mode_installs_what_debian_packages_and_passes(tmp_path):
    d = path_without(tmp_path, "ngspice", "vvp", "iverilog")
    log = _fake_apt(tmp_path, d, {"ngspice": "ngspice", "iverilog": "iverilog"})
    # the stand-in gives iverilog but not vvp (which the real package holds): vvp stays missing
    r = run_tools(args=(), PATH=d)
    assert log.read_text() == "install -y -q --no-install-recommends iverilog ngspice\n"
    line = one_line(r)
    assert line.startswith(f"tools: missing vvp: not on PATH ({d})") and "after apt-get install iverilog" in line
    (d / "vvp").symlink_to(shutil.which("vvp"))
    (d / "ngspice").unlink()
    log.unlink()
    r = run_tools(args=(), PATH=d)
    assert r.returncode == 0, r.stderr
    assert log.read_text() == "install -y -q --no-install-recommends ngspice\n"
    assert re.search(r"^ngspice\s+\S+ \(installed: ngspice\)$", r.stdout, re.M)


@pytest.mark.parametrize("tool", [n for n, p, _u in CI.PROGRAMS if p is None])
def test_install_mode_stops_at_once_on_a_tool_debian_does_not_package(tmp_path, tool):
    d = path_without(tmp_path, tool, "ngspice")
    log = _fake_apt(tmp_path, d, {"ngspice": "ngspice"})
    line = one_line(run_tools(args=(), PATH=d))
    assert line.startswith(f"tools: missing {tool}: not on PATH ({d})") and "Debian 13 packages no" in line
    assert not log.exists(), "apt-get ran before the stop"


@pytest.mark.parametrize("case", ["unset", "no Makefile", "no platform"])
def test_a_missing_flow_stops_with_one_line_naming_where_it_looked(tmp_path, case):
    fh = tmp_path / "flow"
    (fh / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    if case != "no Makefile":
        (fh / "Makefile").write_text("all:\n")
    line = one_line(run_tools(FLOW_HOME=None if case == "unset" else fh))
    assert "OpenROAD-flow-scripts" in line
    want = {"unset": "FLOW_HOME is not set", "no Makefile": f"{fh}/Makefile",
            "no platform": f"{fh}/platforms/ihp-sg13g2/config.mk"}[case]
    assert want in line, line
    (fh / "Makefile").write_text("all:\n")
    (fh / "platforms" / "ihp-sg13g2" / "config.mk").write_text("\n")
    assert run_tools(FLOW_HOME=fh).returncode == 0


@pytest.mark.parametrize("how", ["PDK_ROOT", "DROKEEP_KIT", "no PDK_ROOT"])
def test_a_missing_kit_stops_with_one_line_naming_where_it_looked(tmp_path, how):
    env = {"PDK_ROOT": tmp_path, "DROKEEP_KIT": None} if how == "PDK_ROOT" else \
          {"DROKEEP_KIT": tmp_path} if how == "DROKEEP_KIT" else {"PDK_ROOT": None, "DROKEEP_KIT": None}
    line = one_line(run_tools(**env))
    assert "kit" in line
    want = {"PDK_ROOT": f"{tmp_path}/ihp-sg13g2", "DROKEEP_KIT": f"{tmp_path} is not the ihp-sg13g2 kit",
            "no PDK_ROOT": "PDK_ROOT is not set"}[how]
    assert want in line, line


def _fake_python(tmp_path, body: str) -> Path:
    p = tmp_path / "python"
    p.write_text(f"#!/bin/sh\n{body}\n")
    p.chmod(0o755)
    return p


def test_a_python_exe_without_the_klayout_module_stops_and_an_unset_one_falls_back_to_the_venv(tmp_path):
    line = one_line(run_tools(PYTHON_EXE=_fake_python(tmp_path, "exit 1")))
    assert "PYTHON_EXE" in line and "klayout" in line
    r = run_tools(PYTHON_EXE=None)
    assert r.returncode == 0 and re.search(r"^PYTHON_EXE\s+the venv's Python \(PYTHON_EXE unset", r.stdout, re.M)


@pytest.mark.parametrize("version,ok", [("3.11.9", False), ("3.12.0", True), ("3.13.5", True)])
def test_the_python_for_kpex_must_be_3_12_or_newer(tmp_path, version, ok):
    r = run_tools(KPEX_PY=_fake_python(tmp_path, f"echo {version}"))
    if ok:
        assert r.returncode == 0, r.stderr
    else:
        line = one_line(r)
        assert f"is {version}, klayout-pex needs 3.12" in line
    line = one_line(run_tools(KPEX_PY=_fake_python(tmp_path, "exit 1")))
    assert "cannot make a venv" in line
    assert "no " + str(tmp_path / "none") in one_line(run_tools(KPEX_PY=tmp_path / "none"))


def test_the_tool_check_takes_only_check_mode_as_an_argument():
    assert run_tools(args=("--install",)).returncode == 2


def test_ci_run_checks_the_tools_after_the_debian_packages_and_before_the_build():
    t = (REPO / ".ci" / "run").read_text()
    code = [ln for ln in t.splitlines() if ln.strip() and not ln.lstrip().startswith(("#", "echo"))]
    at = lambda s: next(i for i, ln in enumerate(code) if s in ln)      # noqa: E731
    assert at("apt-get update") < at("apt-get install") < at(".ci/tools") < at("make setup") < at("make test")
    assert "--check" not in code[at(".ci/tools")]


# ---------------------------------------------------------------- CI's own limit: 60 minutes
WITHIN = REPO / ".ci" / "within"
START = 1_800_000_000      # an epoch second; the checks below give the end explicitly
SECTION = "## Parts, cells, proofs and faults not built"


def within(*args, unmet=None):
    extra = ["--unmet", str(unmet)] if unmet else []
    return subprocess.run([sys.executable, str(WITHIN), *map(str, args), *extra], capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def unmet_file(tmp_path, row: bool, section: str = SECTION) -> Path:
    """An UNMET.md with or without the row that lists the 60 minutes as not met, in the given section."""
    rows = "| CI time | CI ends within 60 minutes | slow |\n" if row else ""
    p = tmp_path / "UNMET.md"
    p.write_text(f"# UNMET\n\n{section}\n\n| row | requirement | what is missing |\n|---|---|---|\n"
                 f"| UGDN | proof | not measured |\n{rows}\n## Cases that fail\n")
    return p


def _requirement_minutes() -> int:
    """The requirement's limit on CI, read from its text (the committed copy of the requirement)."""
    text = re.sub(r"\s+", " ", (REPO / "tests" / "fixtures" / "SPEC.md").read_text())
    found = re.findall(r"CI also damages copies .*? and ends within (\d+) minutes", text)
    assert len(found) == 1, found
    return int(found[0])


@pytest.mark.parametrize("took, rc", [(3599, 0), (3600, 0), (3601, 1), (7200, 1)])
def test_a_ci_run_of_60_minutes_passes_and_one_a_second_longer_fails_unless_unmet_lists_it(tmp_path, took, rc):
    for listed in (False, True):
        r = within(60, START, 0, START + took, unmet=unmet_file(tmp_path, listed))
        want = 0 if listed else rc
        assert r.returncode == want and r.stderr == "", (listed, r.returncode, r.stdout, r.stderr)
        line = r.stdout.strip()
        assert "\n" not in line and f"exit {want} after {took} s" in line
        assert ("over the requirement's 60 minutes" in line) == (took > 3600)
        assert ("not met, as UNMET.md lists (row 'CI time')" in line) == (listed and took > 3600)


@pytest.mark.parametrize("how", ["missing", "other section", "no section"])
def test_a_run_past_the_limit_fails_when_unmet_does_not_list_the_row_in_its_table(tmp_path, how):
    if how == "missing":
        unmet = tmp_path / "none.md"
    elif how == "other section":
        unmet = unmet_file(tmp_path, True, "## Figures not met")
    else:
        unmet = tmp_path / "UNMET.md"
        unmet.write_text("# UNMET\n\n| CI time | CI ends within 60 minutes | slow |\n")
    r = within(60, START, 0, START + 3601, unmet=unmet)
    assert r.returncode == 1 and "does not list it" in r.stdout


@pytest.mark.parametrize("took", [10, 3601])
def test_a_failed_step_keeps_its_exit_code_whatever_the_time(tmp_path, took):
    for listed in (False, True):
        r = within(60, START, 3, START + took, unmet=unmet_file(tmp_path, listed))
        assert r.returncode == 3 and "exit 3" in r.stdout


@pytest.mark.parametrize("args", [(), (60, START), (60, "x", 0, START), ("sixty", START, 0, START),
                                  (60, START, 0, START - 1), (0, START, 0, START), (60, START, 300, START),
                                  (60, START, 0, START, 1), (60, START, 0, START, "--unmet")])
def test_a_limit_check_that_cannot_read_its_run_fails_with_one_line(args):
    r = subprocess.run([sys.executable, str(WITHIN), *map(str, args)], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert r.returncode == 2 and r.stdout == "" and len(r.stderr.strip().splitlines()) == 1, (r.stdout, r.stderr)


def test_unmet_lists_the_60_minutes_exactly_while_the_requirements_checklist_does_not_call_them_built():
    """The excuse the limit check reads (UNMET.md's row) and the checklist's status of the requirement's
    CI item agree: the row is there while the item is `partly`, and gone once it is `built`."""
    import importlib.machinery
    import importlib.util
    loader = importlib.machinery.SourceFileLoader("ci_within", str(WITHIN))
    spec = importlib.util.spec_from_loader("ci_within", loader)
    w = importlib.util.module_from_spec(spec)
    loader.exec_module(w)
    row = next(ln for ln in (REPO / "doc" / "requirement.md").read_text().splitlines()
               if ln.startswith("| 39 | CI also damages copies"))
    status = row.split(" | ")[2]
    assert w.listed(REPO / "UNMET.md") == (status != "built"), status
    if status != "built":
        assert "UNMET: CI time" in row


def test_ci_run_judges_its_whole_wall_time_last_against_the_requirements_minutes():
    t = (REPO / ".ci" / "run").read_text()
    assert re.search(r"^LIMIT_MIN=(\d+)$", t, re.M).group(1) == str(_requirement_minutes())
    lines = t.splitlines()
    first = next(i for i, ln in enumerate(lines) if ln.strip() and not ln.startswith("#") and "set -" not in ln
                 and not ln.startswith("cd "))
    assert lines[first] == "T0=$(date +%s)", "the clock starts before any work"
    body = t[t.index("finish() {"):t.index("trap finish EXIT")]
    calls = [ln.strip() for ln in body.splitlines() if ln.strip() and not ln.strip().startswith("#")]
    judge = [n for n, ln in enumerate(calls) if ln.startswith('python3 .ci/within "$LIMIT_MIN" "$T0" "$rc"')]
    assert len(judge) == 1 and calls[judge[0] - 1] == "if command -v python3 >/dev/null; then", calls
    # nothing but the line without python3 after it, which fails
    assert all(ln.startswith(("fi", "rc=$(( rc ? rc : 1 ))", "echo", "exit $rc", "}")) for ln in calls[judge[0] + 1:])


def _trap_script(tmp_path, ago: int, listed: bool) -> Path:
    """.ci/run's own lines from the clock's start to its trap, with the clock started `ago` s back and no
    step run, in a folder holding .ci/within and an UNMET.md with or without the row."""
    root = tmp_path / "clone"
    (root / ".ci").mkdir(parents=True)
    shutil.copy(WITHIN, root / ".ci" / "within")
    unmet_file(root, listed)
    t = (REPO / ".ci" / "run").read_text()
    head = t[t.index("T0=$(date +%s)"):t.index("trap finish EXIT") + len("trap finish EXIT")]
    head = head.replace("T0=$(date +%s)", f"T0=$(( $(date +%s) - {ago} ))", 1)
    script = tmp_path / "run"
    script.write_text(f"set -euo pipefail\ncd {root}\n{head}\ntrue\n")
    return script


@pytest.mark.parametrize("ago, listed, rc", [(5, False, 0), (5, True, 0), (3700, False, 1), (3700, True, 0)])
def test_ci_runs_exit_trap_fails_a_run_past_the_limit_unless_unmet_lists_it(tmp_path, ago, listed, rc):
    r = subprocess.run([shutil.which("bash"), str(_trap_script(tmp_path, ago, listed))], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert r.returncode == rc, (r.stdout[-500:], r.stderr)
    assert r.stdout.strip().splitlines()[-1].startswith(f"== .ci/run: exit {rc} after ")


def test_ci_runs_exit_trap_without_python3_fails_and_says_so(tmp_path):
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for n in ("date", "cat"):
        (bin_ / n).symlink_to(shutil.which(n))
    r = subprocess.run([shutil.which("bash"), str(_trap_script(tmp_path, 5, True))], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, env={"PATH": str(bin_)})
    assert r.returncode == 1, (r.stdout[-500:], r.stderr)
    assert r.stdout.strip().splitlines()[-1].endswith("no python3 to judge its time by")


# ------------------------------------------------- the order pytest-xdist hands out the test units
def test_the_slowest_units_go_out_first_in_their_order_and_the_rest_as_queued():
    from conftest import SLOW_UNITS, next_unit
    waiting = ["tests/test_abutment.py", SLOW_UNITS[3], "tests/test_ci.py", SLOW_UNITS[1]]
    assert next_unit(waiting) == SLOW_UNITS[1]
    assert next_unit(list(reversed(waiting))) == SLOW_UNITS[1]
    assert next_unit(["tests/test_ci.py", "tests/test_abutment.py"]) == "tests/test_ci.py"
    assert next_unit(["tests/test_abutment.py", "tests/test_ci.py"]) == "tests/test_abutment.py"


def test_every_slow_unit_is_a_unit_of_the_tests():
    from conftest import SLOW_UNITS, SPLIT_BY_COLUMN, scheduling_unit
    from drokeep import spec as S
    assert len(set(SLOW_UNITS)) == len(SLOW_UNITS)
    cols = {c.split("_")[0] for c in S.COLUMNS}
    for u in SLOW_UNITS:
        f, _, col = u.partition("::")
        assert (REPO / f).is_file(), u
        if col:
            assert f in SPLIT_BY_COLUMN and col in cols, u
            assert scheduling_unit(f"{f}::test_x[{col}]") == u


def test_the_readme_names_every_tool_the_check_knows_with_its_debian_package_or_none():
    text = (REPO / "README.md").read_text()
    sec = text[text.index("Taken from the machine"):text.index("Extraction: both extractors")]
    sec = re.sub(r"\s+", " ", sec)
    for name, pkg, _use in CI.PROGRAMS:
        after = r"(?: and `\w+`)?(?:, | \()"
        if pkg:
            assert re.search(rf"`{name}`{after}Debian package `{pkg}`", sec), (name, pkg)
        else:
            assert re.search(rf"`{name}`{after}not packaged by Debian 13", sec), name
    for s in ("`.ci/tools`", "`.ci/tools --check`", "$FLOW_HOME", "`Makefile`", "platforms/ihp-sg13g2/config.mk",
              "$PDK_ROOT/ihp-sg13g2", "$DROKEEP_KIT", "$PYTHON_EXE", "`klayout.db`", "$KPEX_PY",
              "`/usr/bin/python3`", "3.12 or newer", "`python3-venv`"):
        assert s in sec, s
    assert CI.KPEX_MIN == (3, 12)


# ---------------------------------------------------------------------------- make's closing summary

from drokeep.char import liberty as LB                                    # noqa: E402
from drokeep import cli                                                  # noqa: E402
from drokeep import spec as S                                            # noqa: E402
from function_util import _lib_blocks, _lib_outer, liberty_tables, mid_entry   # noqa: E402

UNITS = {"ps", "fJ", "pW", "fF", "um2"}
LIBERTY_ROWS = ["clk-to-out rise (CLK rise, evaluate)", "clk-to-out fall (CLK fall, precharge)",
                "OUT rise transition", "OUT fall transition", "internal energy, evaluate edge",
                "internal energy, precharge edge", "internal energy per cycle, CLK only",
                "leakage (cell_leakage_power, the worst state)", "worst setup", "worst hold", "CLK capacitance",
                "A pin capacitance", "B pin capacitance"]
CLK_LIMIT_ROWS = ["min period (CLK)", "min pulse width, CLK high", "min pulse width, CLK low"]
BENCH = {"clk-to-out typ (worst leg)": ("bench clk-to-out, worst leg", "typ"),
         "clk-to-out slow (worst leg)": ("bench clk-to-out, worst leg", "slow"),
         "precharge slow (CLK fall to DYN 90 %)": ("bench precharge, CLK fall to DYN 90 %", "slow"),
         "area": ("bench area", "typ")}


def parse_summary(text: str) -> dict:
    """{column: [(figure, typ, slow, unit), ...]} of the printed tables; asserts their shape: a line
    naming the column, a line naming the sources, the head `figure typ slow unit`, rows of 4 cells."""
    out = {}
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        m = re.match(r"^(dk_\w+): \d+ legs, [12] dynamic nodes? \(\S+\.yaml\)$", lines[i])
        if not m:
            i += 1
            continue
        col = m.group(1)
        assert col not in out, f"two tables of {col}"
        assert lines[i + 1].startswith("  from "), lines[i + 1]
        head = re.split(r"\s{2,}", lines[i + 2].strip())
        assert head == ["figure", "typ", "slow", "unit"], lines[i + 2]
        starts = [lines[i + 2].index(h) for h in ("typ", "slow", "unit")]
        rows, i = [], i + 3
        while i < len(lines) and lines[i].strip():
            cells = re.split(r"\s{2,}", lines[i].strip())
            assert len(cells) == 4, lines[i]
            # the columns line up under the head
            assert [lines[i].index(c, 2 + len(cells[0])) for c in cells[1:2]] == starts[:1], lines[i]
            assert lines[i].rstrip().endswith(cells[3]) and cells[3] in UNITS, lines[i]
            rows.append(tuple(cells))
            i += 1
        out[col] = rows
    return out


def _num(cell: str) -> float:
    return float(re.match(r"[-+]?[0-9.]+", cell).group())


def _expand(label: str) -> set:
    out = set()
    for part in label.split(", "):
        m = re.fullmatch(r"([AB])(\d+)(?:\.\.[AB](\d+))?", part)
        a, b = int(m.group(2)), int(m.group(3) or m.group(2))
        out |= {f"{m.group(1)}{k}" for k in range(a, b + 1)}
    return out


def lib_reading(text: str, cell: str) -> dict:
    """The summary's Liberty figures of one cell, read here with regexes and brace matching (library
    units: ns, pJ, pW, pF, um2), and the pins of the worst setup / hold with their data edge."""
    assert re.search(r'time_unit\s*:\s*"1ns"', text) and re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", text)
    tabs = liberty_tables(text, cell)
    body = [b for n, b in _lib_blocks(re.sub(r"/\*.*?\*/", "", text, flags=re.S), "cell") if n == cell][0]
    top = _lib_outer(body)
    attr = lambda src, k: float(re.search(rf"\b{k}\s*:\s*([-+0-9.eE]+)\s*;", src).group(1))   # noqa: E731
    pins = {n: b for n, b in _lib_blocks(body, "pin")}

    def one(pin, kind):
        got = [rows for (p, rel, _tt, k), rows in tabs.items() if p == pin and rel == "CLK" and k == kind]
        assert len(got) == 1, (cell, pin, kind, len(got))
        return mid_entry(got[0])

    def power(pin, kind):
        ips = [b for _n, b in _lib_blocks(pins[pin], "internal_power")]
        assert len(ips) == 1
        vb = [b for _t, b in _lib_blocks(ips[0], kind)][0]
        rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', vb.split("values", 1)[1])]
        return mid_entry(rows)

    f = {"clk-to-out rise (CLK rise, evaluate)": one("OUT", "cell_rise"),
         "clk-to-out fall (CLK fall, precharge)": one("OUT", "cell_fall"),
         "OUT rise transition": one("OUT", "rise_transition"),
         "OUT fall transition": one("OUT", "fall_transition"),
         "internal energy, evaluate edge": power("OUT", "rise_power"),
         "internal energy, precharge edge": power("OUT", "fall_power"),
         "internal energy per cycle, CLK only": power("CLK", "rise_power") + power("CLK", "fall_power"),
         "leakage (cell_leakage_power, the worst state)": attr(top, "cell_leakage_power"),
         "CLK capacitance": attr(_lib_outer(pins["CLK"]), "capacitance"),
         "A pin capacitance": max(attr(_lib_outer(b), "capacitance") for p, b in pins.items() if p[0] == "A"),
         "B pin capacitance": max(attr(_lib_outer(b), "capacitance") for p, b in pins.items() if p[0] == "B"),
         "area": attr(top, "area")}
    for row, tt in (("worst setup", "setup_rising"), ("worst hold", "hold_falling")):
        vals = {(p, k): mid_entry(rows) for (p, rel, t, k), rows in tabs.items() if t == tt and rel == "CLK"}
        top_v = max(vals.values())
        f[row] = top_v
        f[row + " pins"] = {(p, "rising" if k == "rise_constraint" else "falling") for (p, k), v in vals.items()
                            if v == top_v}
    clk_top = _lib_outer(pins["CLK"])
    if re.search(r"\bmin_period\s*:", clk_top):
        f["min period (CLK)"] = attr(clk_top, "min_period")
    for kind, row in (("rise_constraint", "min pulse width, CLK high"), ("fall_constraint", "min pulse width, CLK low")):
        got = [rows for (p, rel, tt, k), rows in tabs.items() if p == "CLK" and tt == "min_pulse_width" and k == kind]
        if got:
            f[row] = mid_entry(got[0])
    return f


# printed digits of each unit, and the factor from the library's unit
SCALE = {"ps": (1000, 0.05), "fJ": (1000, 0.005), "fF": (1000, 0.005), "pW": (1, 0.05), "um2": (1, 0.005)}


def check_summary(text: str, lib_texts: dict, perf_text: str):
    tables = parse_summary(text)
    specs = S.load_library()
    assert list(tables) == [sp.name for sp in specs], "one table per column, in the library's order"
    for sp in specs:
        rows = tables[sp.name]
        names = [r[0] for r in rows]
        want = {c: lib_reading(lib_texts[c], sp.name) for c in S.CORNERS}
        clk_rows = [r for r in CLK_LIMIT_ROWS if any(r in want[c] for c in S.CORNERS)]
        n = sp.legs - 1
        lib_rows = LIBERTY_ROWS[:-2] + [f"A pin capacitance, largest of A0..A{n}", f"B pin capacitance, largest of B0..B{n}"]
        assert names[:len(lib_rows) + len(clk_rows) + 1] == lib_rows + clk_rows + ["area"], names
        for name, ty, sl, unit in rows[:len(lib_rows) + len(clk_rows) + 1]:
            key = name.split(", largest of")[0]
            k, tol = SCALE[unit]
            for c, cell in zip(S.CORNERS, (ty, sl)):
                v = want[c][key]
                assert abs(_num(cell) - v * k) <= tol + 1e-9, (sp.name, name, c, cell, v)
                if key in ("worst setup", "worst hold"):
                    # the pins named are every pin that has the worst value, with that data edge
                    m = re.fullmatch(r"\S+ \((.*), (rising|falling) data\)", cell)
                    assert m, cell
                    edge = m.group(2)
                    assert {(p, edge) for p in _expand(m.group(1))} == \
                        {x for x in want[c][key + " pins"] if x[1] == edge}, (cell, want[c][key + " pins"])
        # the bench rows: the page's own numbers and verdicts
        sec = re.search(rf"^<!-- column {sp.name} -->\n(.*?)^<!-- end {sp.name} -->", perf_text, re.S | re.M)
        bench = {r[0]: r for r in rows[len(lib_rows) + len(clk_rows) + 1:]}
        if sec is None:
            assert not bench
            continue
        page = {m.group(1): m.groups()[1:] for m in
                re.finditer(r"^\| (.+?) \| (.+?) \| (.+?) \| (.+?) \|$", sec.group(1), re.M)}
        for theirs, (ours, c) in BENCH.items():
            measured, target, verdict = page[theirs]
            cell = bench[ours][1 if c == "typ" else 2]
            assert _num(cell) == _num(measured), (ours, cell, measured)
            if target == "-":
                assert cell.endswith("(no target)"), cell
            else:
                assert cell.endswith(f"(target {_num(target):g}, {verdict})"), (cell, target, verdict)
        assert set(bench) == {o for o, _c in BENCH.values()}


def test_make_ends_with_one_table_per_column_holding_the_liberty_and_bench_figures(python, tmp_path):
    r = subprocess.run([python, "-m", "drokeep", "figures", "--out", str(tmp_path)], cwd=REPO,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stderr
    assert not re.search(r"[{}\[\]]|\(\d+\.\d+, ", r.stdout), "a Python value in the summary"
    libs = {c: (REPO / "lib" / f"{S.LIB_NAME[c]}.lib").read_text() for c in S.CORNERS}
    check_summary(r.stdout, libs, (REPO / "doc" / "performance.md").read_text())


def _clk_pin_spans(text: str) -> list:
    out = []
    for m in re.finditer(r"\bpin\s*\(\s*CLK\s*\)\s*\{", text):
        depth, i = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        out.append((m.end(), i - 1))
    return out


def _without_clk_limits(text: str) -> str:
    for a, b in reversed(_clk_pin_spans(text)):
        body = re.sub(r"\n\s*min_period\s*:[^;]*;", "", text[a:b])
        for _n, tb in _lib_blocks(body, "timing"):
            if re.search(r"timing_type\s*:\s*min_pulse_width", _lib_outer(tb)):
                at = body.index(tb)
                start = body.rindex("timing", 0, at)
                body = body[:start] + body[at + len(tb) + 1:]
        text = text[:a] + body + text[b:]
    return text


def _with_clk_limits(text: str, period: float, high: list, low: list) -> str:
    text = _without_clk_limits(text)
    row = lambda v: ", ".join(f"{x:g}" for x in v)          # noqa: E731
    add = (f"\n      min_period : {period:g};\n"
           "      timing () {\n        related_pin : \"CLK\";\n        timing_type : min_pulse_width;\n"
           f"        rise_constraint (dk_passive_3) {{\n          index_1 (\"0.02, 0.08, 0.32\");\n"
           f"          values (\"{row(high)}\");\n        }}\n"
           f"        fall_constraint (dk_passive_3) {{\n          index_1 (\"0.02, 0.08, 0.32\");\n"
           f"          values (\"{row(low)}\");\n        }}\n      }}\n")
    for a, b in reversed(_clk_pin_spans(text)):
        text = text[:a] + add + text[a:]
    return text


@pytest.mark.parametrize("limits", ["with", "without"])
def test_the_clk_limit_rows_are_the_liberty_s_and_a_liberty_without_them_is_refused_by_name(tmp_path, limits):
    """The library always writes pin CLK's min_period and min_pulse_width (the datasheet prints them
    too): the summary prints the Liberty's, and a Liberty that lacks them is an error naming the group."""
    libs = {}
    for c in S.CORNERS:
        t = (REPO / "lib" / f"{S.LIB_NAME[c]}.lib").read_text()
        libs[c] = (_with_clk_limits(t, 0.456 if c == "typ" else 0.654, [0.101, 0.123, 0.145], [0.201, 0.223, 0.245])
                   if limits == "with" else _without_clk_limits(t))
        (tmp_path / f"{S.LIB_NAME[c]}.lib").write_text(libs[c])
    if limits == "without":
        with pytest.raises(LB.LibertyError, match="min_pulse_width"):
            cli.summary_lines(S.load_library(), lib_dir=tmp_path)
        return
    text = "\n".join(cli.summary_lines(S.load_library(), lib_dir=tmp_path))
    check_summary(text, libs, (REPO / "doc" / "performance.md").read_text())
    rows = {r[0]: r for r in parse_summary(text)["dk_col4_conv"]}
    assert rows["min period (CLK)"][1:] == ("456.0", "654.0", "ps")
    assert rows["min pulse width, CLK high"][1:3] == ("123.0", "123.0")
    assert rows["min pulse width, CLK low"][1:3] == ("223.0", "223.0")


def test_a_target_not_met_on_the_page_is_printed_not_met(tmp_path):
    perf = (REPO / "doc" / "performance.md").read_text()
    row = re.search(r"^\| clk-to-out typ \(worst leg\) \| ([0-9.]+) ps (.*?) \| ([0-9.]+) ps \| met \|$", perf, re.M)
    assert row, "no clk-to-out typ row with a met target on the page"
    under = f"{float(row.group(1)) - 1:g}"
    doc = tmp_path / "performance.md"
    doc.write_text(perf.replace(row.group(0), row.group(0).replace(f"| {row.group(3)} ps | met |",
                                                                   f"| {under} ps | not met |"), 1))
    text = "\n".join(cli.summary_lines(S.load_library(), perf_doc=doc))
    libs = {c: (REPO / "lib" / f"{S.LIB_NAME[c]}.lib").read_text() for c in S.CORNERS}
    check_summary(text, libs, doc.read_text())
    assert f"(target {under}, not met)" in text


def test_a_column_the_bench_has_not_written_gets_no_bench_rows(tmp_path):
    doc = tmp_path / "performance.md"
    perf = (REPO / "doc" / "performance.md").read_text()
    doc.write_text(re.sub(r"^<!-- column dk_col8_conv -->\n.*?^<!-- end dk_col8_conv -->\n", "", perf,
                          flags=re.S | re.M))
    text = "\n".join(cli.summary_lines(S.load_library(), perf_doc=doc))
    t = parse_summary(text)
    assert not any(r[0].startswith("bench") for r in t["dk_col8_conv"])
    assert any(r[0].startswith("bench") for r in t["dk_col4_conv"])
