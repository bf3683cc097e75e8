# Module entry

import sys

from bamboo_tank.cli import main

sys.exit(main())
