import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from duneclamp import tlp

sys.exit(tlp.main(["leak_clamp"]))
