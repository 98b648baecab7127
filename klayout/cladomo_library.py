# ----------------------------------------------------------------------------
# cladomo_library.py    registers the Cladomo PCell library
# ----------------------------------------------------------------------------

import os
import sys

root = os.environ.get("CLADOMO_ROOT") or os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if root not in sys.path:
    sys.path.insert(0, root)

from cladomo import library  # noqa: E402

library.register()
