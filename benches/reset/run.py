"""Controller reset test in Icarus."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ledam.logicbench import main  # noqa: E402

sys.exit(main(["reset"]))
