# Command entry point

import sys

from wcd.cli import main

sys.exit(main())
