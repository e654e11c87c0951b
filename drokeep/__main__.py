"""python -m drokeep <command>: see drokeep/cli.py."""
import sys

from .cli import main

sys.exit(main())
