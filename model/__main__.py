# ============================================================================
# __main__.py  command line of the modulator model
# ============================================================================

import sys

from model.figures import main

sys.exit(main())
