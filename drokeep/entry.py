"""Exit codes of the modules' own command lines, as the project CLI's: a bad spec 2, no kit 3, a
missing input 4; the message on stderr."""
import sys

from .kit import NoKit
from .spec import SpecError


def run(body, errors: tuple = ()) -> int:
    try:
        return body()
    except SpecError as e:
        print(e, file=sys.stderr)
        return 2
    except NoKit as e:
        print(e, file=sys.stderr)
        return 3
    except errors as e:
        print(f"error: {e}", file=sys.stderr)
        return 4
