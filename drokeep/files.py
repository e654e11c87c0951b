"""Writing generated files."""
from pathlib import Path


def write_if_changed(path, text: str) -> bool:
    """Write text to path unless the file already holds it (a new timestamp on a LEF or Liberty reruns
    every OpenROAD stage that reads it); atomic.  True when written."""
    p = Path(path)
    if p.is_file() and p.read_text() == text:
        return False
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(p.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(p)
    return True


def fresh_dir(run_dir, stamp: str, ours: tuple = ()) -> Path:
    """Delete and recreate a tool's run folder, with the file `stamp` in it that marks it as made here.
    An existing folder is deleted only when it is empty or holds `stamp` (or one of the files `ours`
    names, which only such runs write); anything else is FileExistsError: never wipe a stranger."""
    import shutil
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        mine = any((run_dir / f).exists() for f in (stamp, *ours)) if run_dir.is_dir() else False
        if not run_dir.is_dir() or (any(run_dir.iterdir()) and not mine):
            raise FileExistsError(f"{run_dir} exists and is not a drokeep run folder of this tool: "
                                  "not deleting it")
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / stamp).write_text("made by drokeep; deleted and remade on every run\n")
    return run_dir
