"""Command-line entry of the macro benches."""

import sys

from .benches import BENCHES, main
from .macro import SettingError
from .model import FitError
from .records import RecordError
from .spice import SimulationError

if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
    sys.exit(f"usage: python3 -m gmcbench {{{','.join(BENCHES)}}}")
try:
    main(sys.argv[1])
except (SimulationError, SettingError, FitError, RecordError) as error:
    sys.exit(f"[gmcbench] {error}")
