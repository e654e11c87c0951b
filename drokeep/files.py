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
